Preamp output offset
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

* capsule and its pad
Vsrc SOURCE 0 0
xcap SOURCE MIC_BOARD capsule
xpmic MIC_BOARD MIC pad

xdut VDD VSS MIC OUTP OUTN VCM IB_G1 IB_A1 INIT preamp

* first integrator input in PH1, both sides
Vph1 PH1 0 {vdd}
Vph1b PH1B 0 0
xtgpn OUTP PH1 CSP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgpp OUTP PH1B CSP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsp CSP BSP sky130_fd_pr__cap_mim_m3_1 W=22.1 L=22.1 MF=1
xbsp BSP PH1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgnn OUTN PH1 CSN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgnp OUTN PH1B CSN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsn CSN BSN sky130_fd_pr__cap_mim_m3_1 W=22.1 L=22.1 MF=1
xbsn BSN PH1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(OUTP) v(OUTN) v(xdut.sump) v(xdut.sumn) v(MIC) i(Vdd)
op
let offset_mv = 1000 * (v(OUTP) - v(OUTN))
let idd_ua = -1e6 * i(Vdd)
let sum_cm_mv = 1000 * ((v(xdut.sump) + v(xdut.sumn)) / 2 - 0.9)
let out_cm_mv = 1000 * ((v(OUTP) + v(OUTN)) / 2 - 0.9)
print offset_mv idd_ua sum_cm_mv out_cm_mv
.endc
.end
