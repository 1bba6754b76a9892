* Sampling isolation: toggling against quiet output driver
.include fixture.inc
.include ../spice/preamp.spice

.param period = 390.625n
.param toggle = 1
.param copy_toggle = 1
.param copy_edge = 408n
.param cmc_start = 0.6
.param tolerance = 1e-5
.param inject_charge = 0
.param inject_now = 0

* Shared supply pads
Vdd vdd_board 0 {vdd}
Xpad_vdd vdd_board VDD pad
Xpad_vss 0 VSS pad

* References and bias currents from the board supply
Xref VCM VCMI VREFP VREFN references
Ib_g1 vdd_board IB_G1 5u
Ib_a1 vdd_board IB_A1 5u
Ib_ota1 vdd_board IB_OTA1 5u

* Input clamp released
Vinit INIT 0 0

* Clock through its pad from a 50 ohm board driver, high in PH1
Vclk clk_board 0 pulse(0 {vdd} 205n 1n 1n {period/2 - 1n} {period})
Rclk clk_board clk_driver 50
Xpad_clk clk_driver CLK pad

* Silent capsule, its pad and the preamp on the shared rails
Xcapsule 0 mic_board capsule
Xpad_mic mic_board MIC pad
Xpreamp VDD VSS MIC VINP VINN VCM IB_G1 IB_A1 INIT preamp

* Core
Xclkgen VDD VSS CLK YDAC PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CMP DP DPB DN DNB clkgen
Xint1 VDD VSS VINP VINN S1P S1N O1P O1N VCM VCMI VREFP VREFN VCM VCM
+ PH1 PH1B PH1E PH2 PH2B DP DPB DN DNB int1_sc
Xota1 VDD VSS S1N S1P O1P O1N O1P O1N VCM IB_OTA1 PH1 PH1B PH2 PH2B ota
Xcomparator VDD VSS O1P O1N CMP Y YB comparator
Xdecap VDD VSS decap

* Phase routes from clkgen to both integrators, estimated
Cph1 PH1 VSS 20f
Cph1b PH1B VSS 20f
Cph1e PH1E VSS 20f
Cph1eb PH1EB VSS 20f
Cph2 PH2 VSS 20f
Cph2b PH2B VSS 20f
Cph2e PH2E VSS 20f
Cph2eb PH2EB VSS 20f
Cdp DP VSS 20f
Cdpb DPB VSS 20f
Cdn DN VSS 20f
Cdnb DNB VSS 20f
Ccmp CMP VSS 20f

* Comparator output route, estimated
Cwire_y Y VSS 10f

* Known charge into int1's summing node in PH2 of the third cycle, in the floor run only. A
* nonzero inject_charge checks the bench's scale, which the post reads as scale_uv.
Iinject 0 S1P pulse(0 {inject_charge * inject_now / 10n} 1250n 1n 1n 9n 1)

* Second integrator's sampling capacitors as int1's load
Cs2p O1P VCMI 0.25p
Cs2n O1N VCMI 0.25p

* Fixed DAC pattern into clkgen's Y, changed early in PH1
Vdac YDAC 0 pwl(0 0 255n 0 256n {vdd} 646n {vdd} 647n 0 1036n 0 1037n {vdd} 1427n {vdd} 1428n {vdd}
+ 1818n {vdd} 1819n 0 2208n 0 2209n {vdd} 2599n {vdd} 2600n 0 2990n 0 2991n 0 3380n 0 3381n {vdd}
+ 3771n {vdd} 3772n 0 4161n 0 4162n {vdd} 4552n {vdd} 4553n 0 4943n 0 4944n {vdd} 5333n {vdd} 5334n 0)

* Driver data, toggling each cycle or held low, through a kit buffer
Vdata data_board 0 pulse(0 {vdd * toggle} 305n 1n 1n {period - 1n} {2 * period})
Xdata_buf data_board VSS VSS VDD VDD DATA sky130_fd_sc_hd__buf_1
Xoutdrv VDD VSS DATA PH1E DOUT outdrv
Cwire_dout DOUT VSS 50f
Xpad_dout dout_board DOUT pad
Cload dout_board 0 20p

* Detached copy of the driver's pad stage and its load on its own supply, so that the quiet
* run keeps the toggling run's time grid. Its data comes straight from the bench near the time
* of the real DOUT edge, with the same predriver and pad devices as outdrv.
Vcopy vdd_copy 0 {vdd}
Vcopy_data copy_board 0 pulse(0 {vdd * copy_toggle} {copy_edge} 1n 1n {period - 1n} {2 * period})
Xcopy_buf copy_board 0 0 vdd_copy vdd_copy COPY_Q sky130_fd_sc_hd__buf_1
Xcopy_pre COPY_Q 0 0 vdd_copy vdd_copy COPY_QB sky130_fd_sc_hd__inv_4
XMPcopy COPY_DOUT COPY_QB vdd_copy vdd_copy sky130_fd_pr__pfet_01v8 L=0.15 W=64 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XMNcopy COPY_DOUT COPY_QB 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
Ccopy_wire COPY_DOUT 0 50f
Xpad_copy copy_out COPY_DOUT pad
Ccopy copy_out 0 20p

* Give the diode-held input nodes a defined operating point. At 1e13 the clamp diodes stall
* the time step at the first clock edge under these tolerances.
.option rshunt=1e11

* Keep abstol at 1e-13. At 1e-14 the time step collapsed at ss_hot in G1's clamp diodes behind
* the MIC pad, and the floor run still reads well under its limit at 1e-13.
.options reltol={tolerance} vntol=1e-8 abstol=1e-13

* Start int1 settled. OTA1's CMFB node has no DC path, so the operating point would leave it
* at VSS with both outputs at VDD. It is held at VBN, its settled value, which a first op reads.
.ic v(o1p)=0.9 v(o1n)=0.9 v(s1p)=0.45 v(s1n)=0.45 v(xota1.cmc)={cmc_start}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let tstop = 205n + 4 * 390.625n

* Settled CMFB start
op
let cmc_settled = v(xota1.vbn)
print cmc_settled
alterparam cmc_start = $&cmc_settled
reset

save v(ph1e) v(dout) v(vdd) v(vss) v(o1p) v(o1n) v(dp) v(dn) v(xoutdrv.phd)

* Toggling driver
tran 1n $&tstop
let tran_points = length(time)
print tran_points
set points_toggle = $&tran_points
wrdata isolation_toggle.txt v(ph1e) v(dout) v(vdd) v(vss) v(o1p) v(o1n) v(dp) v(dn) v(xoutdrv.phd)

* Quiet driver, copy still toggling
alterparam toggle = 0
reset
tran 1n $&tstop
let tran_points = length(time)
print tran_points
set points_quiet = $&tran_points
wrdata isolation_quiet.txt v(ph1e) v(dout) v(vdd) v(vss) v(o1p) v(o1n) v(dp) v(dn) v(xoutdrv.phd)

* Quiet driver on its own time grid, for the numerical floor
alterparam copy_toggle = 0
alterparam inject_now = 1
reset
tran 1n $&tstop
let tran_points = length(time)
print tran_points
set points_floor = $&tran_points
wrdata isolation_floor.txt v(ph1e) v(dout) v(vdd) v(vss) v(o1p) v(o1n) v(dp) v(dn) v(xoutdrv.phd)

* Cost of all three runs
let tran_points_total = $points_toggle + $points_quiet + $points_floor
print tran_points_total
.endc
.end
