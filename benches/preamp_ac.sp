Preamp gain at 1 kHz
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
Vsrc SOURCE 0 dc 0 ac 1
xcap SOURCE MIC_BOARD capsule
xpmic MIC_BOARD MIC pad

xdut VDD VSS MIC OUTP OUTN VCM IB_G1 IB_A1 INIT preamp

* First integrator as the load, held in PH1 with DC phase levels. PH1 is where the preamp
* charges Cs1, so it is the heavier phase, and an AC analysis cannot clock the switches.
Vph1 PH1 0 {vdd}
Vph1b PH1B 0 0
Vph2 PH2 0 0
Vph2b PH2B 0 {vdd}
Vdp DP 0 0
Vdpb DPB 0 {vdd}
Vdn DN 0 0
Vdnb DNB 0 {vdd}
* OTA1 is left out: in PH1 its virtual ground holds the summing nodes at VCMI and its outputs
* rest at VCM, so those nodes go to the references. The resonator inputs rest at VCM as well.
Xint1 VDD VSS OUTP OUTN VCMI VCMI VCM VCM VCM VCMI VREFP VREFN VCM VCM
+ PH1 PH1B PH1 PH2 PH2B DP DPB DN DNB int1_sc

.control
set num_threads=1
save v(OUTP) v(OUTN) v(MIC) v(xdut.ref)
ac lin 1 1k 1k
let gain_db = db((v(OUTP) - v(OUTN)) / v(MIC))
let ref_follow = mag(v(xdut.ref) / v(MIC))
print gain_db ref_follow

* supply path at 217 Hz from the VDD pad to each input and to the output
alter Vsrc acmag=0
alter Vdd acmag=1
ac lin 1 217 217
let psr_mic_db = db(v(MIC))
let psr_ref_db = db(v(xdut.ref))
let psr_out_db = db(v(OUTP) - v(OUTN))
print psr_mic_db psr_ref_db psr_out_db
.endc
.end
