int1_sc resonator ratio: Cr against Ci1 through the cell's own switches

* Supply and references
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 0.9
Vcmi VCMI 0 0.45
Vrefp VREFP 0 1.1
Vrefn VREFN 0 0.7

* Input equal to the DAC's reference, so that Cs1 moves no net charge in the cycle and int1's
* step is Cr's alone; the resonator input is 0.2 V a side about VCM, reversed in a second run
Vinp VINP 0 1.1
Vinn VINN 0 0.7
Vresp RESP 0 1.0
Vresn RESN 0 0.8

* Bench phases: PH1 samples from the start, PH1E opens 1 ns early, PH2 transfers with the DAC at Y = 1
Vph1 PH1 0 pwl(0 {vdd} 190n {vdd} 190.2n 0)
Vph1b PH1B 0 pwl(0 0 190n 0 190.2n {vdd})
Vph1e PH1E 0 pwl(0 {vdd} 189n {vdd} 189.2n 0)
Vph2 PH2 0 pwl(0 0 200n 0 200.2n {vdd} 390n {vdd} 390.2n 0)
Vph2b PH2B 0 pwl(0 {vdd} 200n {vdd} 200.2n 0 390n 0 390.2n {vdd})
Vdp DP 0 pwl(0 0 200n 0 200.2n {vdd} 390n {vdd} 390.2n 0)
Vdpb DPB 0 pwl(0 {vdd} 200n {vdd} 200.2n 0 390n 0 390.2n {vdd})
Vdn DN 0 0
Vdnb DNB 0 {vdd}

* High-gain amplifier in place of the OTA, one a side about VCM
Eop OUTP VCM VCMI SUMP 1e4
Eon OUTN VCM VCMI SUMN 1e4

* Servo the operating point to VCM at the outputs through 1 Gohm, 2 ms against Ci1, which leaks nothing in one cycle
Elsp LSP VCMI OUTP VCM 1
Elsn LSN VCMI OUTN VCM 1
Rfp SUMP LSP 1e9
Rfn SUMN LSN 1e9

Xdut VDD VSS VINP VINN SUMP SUMN OUTP OUTN VCM VCMI VREFP VREFN RESP RESN
+ PH1 PH1B PH1E PH2 PH2B DP DPB DN DNB int1_sc

.control
set num_threads=1
* Cr moves 1 mV of int1 between the two runs: tolerances far below that, so that the
* difference of two runs is not the step control's
option reltol=1e-6 abstol=1e-15 vntol=1e-9
save v(outp) v(outn)
tran 0.2n 400n
meas tran outp_start find v(outp) at=195n
meas tran outn_start find v(outn) at=195n
meas tran outp_end find v(outp) at=398n
meas tran outn_end find v(outn) at=398n
let step_high = (outp_end - outn_end) - (outp_start - outn_start)

* Resonator input reversed
alter vresp dc=0.8
alter vresn dc=1.0
tran 0.2n 400n
meas tran outp_start find v(outp) at=195n
meas tran outn_start find v(outn) at=195n
meas tran outp_end find v(outp) at=398n
meas tran outn_end find v(outn) at=398n
let step_low = (outp_end - outn_end) - (outp_start - outn_start)

* int1's step per volt of int2, the difference equation's resonator coefficient
let res_diff = 0.4
let cr_ci_ratio = (tran1.step_high - step_low) / res_diff
print tran1.step_high step_low cr_ci_ratio
.endc
.end
