A1 common-mode step at its sense resistors
.include fixture.inc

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

* preamp leaves, closed
xg1 VDD VSS MIC REF SUMP SUMN VCM IB_G1 INIT g1
xa1 VDD VSS SUMP SUMN OUTP OUTN VCM IB_A1 a1
xfb VSS SUMP SUMN OUTP OUTN prefb

* wire-load estimates, as in the preamp
Cw_mic MIC VSS 20f
Cw_sump SUMP VSS 10f
Cw_sumn SUMN VSS 10f
Cw_outp OUTP VSS 30f
Cw_outn OUTN VSS 30f

* current forced from each output into its sense resistor
Iinjp OUTP xa1.senp dc 0
Iinjn OUTN xa1.senn dc 0

.control
set num_threads=1
save v(OUTP) v(OUTN) v(SUMP) v(SUMN) v(xa1.senp) v(xa1.senn) v(xa1.tail)

* rest
op
let outp0 = v(OUTP)
let sump0 = v(SUMP)
let senp0 = v(xa1.senp)
let tail0 = v(xa1.tail)
let out_cm_mv = 1000 * ((v(OUTP) + v(OUTN)) / 2 - 0.9)

* 10 uA through both sense resistors
alter Iinjp dc = 10u
alter Iinjn dc = 10u
op
let step_outp_mv = 1000 * (v(OUTP) - op1.outp0)
let step_sump_mv = 1000 * (v(SUMP) - op1.sump0)
let step_sense_mv = 1000 * (v(xa1.senp) - op1.senp0)
let step_tail_mv = 1000 * (v(xa1.tail) - op1.tail0)
let injected_mv = step_sense_mv - step_outp_mv
let return_ratio = -step_outp_mv / step_sense_mv
print op1.out_cm_mv step_outp_mv step_sump_mv step_sense_mv step_tail_mv injected_mv return_ratio
.endc
.end
