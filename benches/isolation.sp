* Sampling isolation: toggling against quiet output driver
.include fixture.inc
.include ../spice/preamp.spice

.param period = 390.625n
.param toggle = 1
.param copy_toggle = 1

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

* Silent capsule and preamp on the shared rails
Xcapsule 0 MIC capsule
Xpreamp VDD VSS MIC VINP VINN VCM IB_G1 IB_A1 INIT preamp

* Core
Xclkgen VDD VSS CLK YDAC PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CMP DP DPB DN DNB clkgen
Xint1 VDD VSS VINP VINN S1P S1N O1P O1N VCM VCMI VREFP VREFN VCM VCM
+ PH1 PH1B PH1E PH2 PH2B DP DPB DN DNB int1_sc
Xota1 VDD VSS S1N S1P O1P O1N O1P O1N VCM IB_OTA1 PH1 PH1B PH2 PH2B ota
Xcomparator VDD VSS O1P O1N CMP Y YB comparator
Xdecap VDD VSS decap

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
Xpad_dout dout_board DOUT pad
Cload dout_board 0 20p

* Detached driver copy on its own supply, so that the quiet run keeps the toggling run's time grid
Vcopy vdd_copy 0 {vdd}
Vcopy_data copy_board 0 pulse(0 {vdd * copy_toggle} 305n 1n 1n {period - 1n} {2 * period})
Xcopy_buf copy_board 0 0 vdd_copy vdd_copy COPY_DATA sky130_fd_sc_hd__buf_1
Xcopy vdd_copy 0 COPY_DATA PH1E COPY_DOUT outdrv
Xpad_copy copy_out COPY_DOUT pad
Ccopy copy_out 0 20p

* Give the diode-held input nodes a defined operating point. At 1e13 the clamp diodes stall
* the time step at the first clock edge under these tolerances.
.option rshunt=1e11
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ph1e) v(dout) v(vdd) v(vss) v(o1p) v(o1n) v(dp) v(dn)
let tstop = 205n + 4 * 390.625n

* Toggling driver
tran 1n $&tstop
let points_toggle = length(time)
print points_toggle
wrdata isolation_toggle.txt v(ph1e) v(dout) v(vdd) v(vss) v(o1p) v(o1n) v(dp) v(dn)

* Quiet driver, copy still toggling
alterparam toggle = 0
reset
tran 1n $&tstop
let points_quiet = length(time)
print points_quiet
wrdata isolation_quiet.txt v(ph1e) v(dout) v(vdd) v(vss) v(o1p) v(o1n) v(dp) v(dn)

* Quiet driver on its own time grid, for the numerical floor
alterparam copy_toggle = 0
reset
tran 1n $&tstop
let points_floor = length(time)
print points_floor
wrdata isolation_floor.txt v(ph1e) v(dout) v(vdd) v(vss) v(o1p) v(o1n) v(dp) v(dn)
.endc
.end
