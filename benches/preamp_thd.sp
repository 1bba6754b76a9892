Preamp distortion at 100 mVpp
.include fixture.inc
.include ../spice/preamp.spice

* supplies through the package pads
Vdd VDDB 0 {vdd}
xpvdd VDDB VDD pad
Vss VSSB 0 0
xpvss VSSB VSS pad
xref VCM VCMI VREFP VREFN references
Ibg1 VDDB IB_G1 5u
Iba1 VDDB IB_A1 5u
Vinit INIT 0 0

.option rshunt=1e13

* capsule
Vsrc SOURCE 0 dc 0 ac 1 sin(0 50m 1k)
xcap SOURCE MIC capsule

xdut VDD VSS MIC OUTP OUTN VCM IB_G1 IB_A1 INIT preamp

* bench clocks, T = 390.625 ns, PH1E falls 1 ns ahead of PH1
Vph1 PH1 0 pulse(0 {vdd} 2n 1n 1n 189n 390.625n)
Vph1b PH1B 0 pulse({vdd} 0 2n 1n 1n 189n 390.625n)
Vph1e PH1E 0 pulse(0 {vdd} 2n 1n 1n 188n 390.625n)
Vph2 PH2 0 pulse(0 {vdd} 197.3n 1n 1n 189n 390.625n)

* first integrator input stand-in, both sides; top plates reset to VCM in PH2 in place of the DAC
xtgpn OUTP PH1 CSP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgpp OUTP PH1B CSP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsp CSP BSP sky130_fd_pr__cap_mim_m3_1 W=22.1 L=22.1 MF=1
xbsp BSP PH1E VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdsp CSP PH2 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvsp BSP PH2 VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgnn OUTN PH1 CSN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgnp OUTN PH1B CSN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsn CSN BSN sky130_fd_pr__cap_mim_m3_1 W=22.1 L=22.1 MF=1
xbsn BSN PH1E VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdsn CSN PH2 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvsn BSN PH2 VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

* set 50 mV peak at MIC
ac lin 1 1k 1k
let ratio = mag(v(MIC) / v(SOURCE))
let amp = 0.05 / ratio
print ratio
set ampval = "$&amp"
alter @Vsrc[sin] = [ 0 $ampval 1k ]

save v(OUTP) v(OUTN) v(PH1E) v(MIC) v(xdut.ref)
* Run 1.25 ms and keep the last 1 ms
tran 5n 1.25m 0 25n
let tran_points = length(time)
print tran_points

* MIC swing over the kept record
meas tran mic_pp pp v(MIC) from=0.25m to=1.25m
let mic_mvpp = 1000 * mic_pp
print mic_mvpp
let vdiff = v(OUTP) - v(OUTN)
let ph1e = v(PH1E)
let vin = v(MIC) - v(xdut.ref)
wrdata preamp_thd.txt vdiff ph1e vin
.endc
.end
