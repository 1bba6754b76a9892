Loop gains of A1 and of the integrator OTAs
.include fixture.inc

* Supply, bias and the preamp output as a source behind 200 ohm
Vdd vdd 0 {vdd}
Vin vin_board 0 0.9

* PH1 copy
Xrefa a_vcm a_vcmi a_vrefp a_vrefn references
Rinap vin_board a_vinp 200
Rinan vin_board a_vinn 200
Ib1a vdd a_ib1 5u
Ib2a vdd a_ib2 2u
Vaph1 a_ph1 0 {vdd}
Vaph1b a_ph1b 0 0
Vaph2 a_ph2 0 0
Vaph2b a_ph2b 0 {vdd}
Vadp a_dp 0 0
Vadpb a_dpb 0 {vdd}
Vadn a_dn 0 0
Vadnb a_dnb 0 {vdd}
Xint1a vdd 0 a_vinp a_vinn a_s1p a_s1n a_o1p a_o1n a_vcm a_vcmi a_vrefp a_vrefn a_o2p a_o2n
+ a_ph1 a_ph1b a_ph1 a_ph2 a_ph2b a_dp a_dpb a_dn a_dnb int1_sc
Xota1a vdd 0 a_s1n a_s1p a_x1p a_x1n a_c1p a_c1n a_vcm a_ib1 a_ph1 a_ph1b a_ph2 a_ph2b ota
Xint2a vdd 0 a_o1p a_o1n a_s2p a_s2n a_o2p a_o2n a_vcmi a_vrefp a_vrefn
+ a_ph1 a_ph1b a_ph1 a_ph2 a_dp a_dpb a_dn a_dnb int2_sc
Xota2a vdd 0 a_s2n a_s2p a_x2p a_x2n a_c2p a_c2n a_vcm a_ib2 a_ph1 a_ph1b a_ph2 a_ph2b ota
* Wire-load estimates: summing nodes and integrator outputs
Cwas1p a_s1p 0 10f
Cwas1n a_s1n 0 10f
Cwas2p a_s2p 0 10f
Cwas2n a_s2n 0 10f
Cwao1p a_o1p 0 20f
Cwao1n a_o1n 0 20f
* Comparator input plus wire, estimate
Cwao2p a_o2p 0 30f
Cwao2n a_o2n 0 30f
* Loop probes: differential at the OTA outputs, common mode at the CMFB sense inputs
Vd1ap a_o1p a_x1p dc 0 ac 0
Vd1an a_o1n a_x1n dc 0 ac 0 180
Id1ap 0 a_o1p dc 0 ac 0
Id1an 0 a_o1n dc 0 ac 0 180
Vc1ap a_c1p a_o1p dc 0 ac 0
Vc1an a_c1n a_o1n dc 0 ac 0
Ic1ap 0 a_c1p dc 0 ac 0
Ic1an 0 a_c1n dc 0 ac 0
Vd2ap a_o2p a_x2p dc 0 ac 0
Vd2an a_o2n a_x2n dc 0 ac 0 180
Id2ap 0 a_o2p dc 0 ac 0
Id2an 0 a_o2n dc 0 ac 0 180
Vc2ap a_c2p a_o2p dc 0 ac 0
Vc2an a_c2n a_o2n dc 0 ac 0
Ic2ap 0 a_c2p dc 0 ac 0
Ic2an 0 a_c2n dc 0 ac 0
* Operating point only: the summing nodes and the CMFB gates float at DC in a frozen phase, so
* these 1 Gohm paths give them the DC that the clocked circuit settles to. They fall below a
* tenth of the node admittance above 2 kHz, far under every crossover.
Rs1ap a_s1p a_vcmi 1e9
Rs1an a_s1n a_vcmi 1e9
Rs2ap a_s2p a_vcmi 1e9
Rs2an a_s2n a_vcmi 1e9
Ecm1a a_cm1 0 vol='(v(a_c1p)+v(a_c1n))/2 + v(xota1a.vbn) - v(a_vcm)'
Rcm1a a_cm1 xota1a.cmc 1e9
Ecm2a a_cm2 0 vol='(v(a_c2p)+v(a_c2n))/2 + v(xota2a.vbn) - v(a_vcm)'
Rcm2a a_cm2 xota2a.cmc 1e9

* PH2 copy
Xrefb b_vcm b_vcmi b_vrefp b_vrefn references
Rinbp vin_board b_vinp 200
Rinbn vin_board b_vinn 200
Ib1b vdd b_ib1 5u
Ib2b vdd b_ib2 2u
Vbph1 b_ph1 0 0
Vbph1b b_ph1b 0 {vdd}
Vbph2 b_ph2 0 {vdd}
Vbph2b b_ph2b 0 0
Vbdp b_dp 0 {vdd}
Vbdpb b_dpb 0 0
Vbdn b_dn 0 0
Vbdnb b_dnb 0 {vdd}
Xint1b vdd 0 b_vinp b_vinn b_s1p b_s1n b_o1p b_o1n b_vcm b_vcmi b_vrefp b_vrefn b_o2p b_o2n
+ b_ph1 b_ph1b b_ph1 b_ph2 b_ph2b b_dp b_dpb b_dn b_dnb int1_sc
Xota1b vdd 0 b_s1n b_s1p b_x1p b_x1n b_c1p b_c1n b_vcm b_ib1 b_ph1 b_ph1b b_ph2 b_ph2b ota
Xint2b vdd 0 b_o1p b_o1n b_s2p b_s2n b_o2p b_o2n b_vcmi b_vrefp b_vrefn
+ b_ph1 b_ph1b b_ph1 b_ph2 b_dp b_dpb b_dn b_dnb int2_sc
Xota2b vdd 0 b_s2n b_s2p b_x2p b_x2n b_c2p b_c2n b_vcm b_ib2 b_ph1 b_ph1b b_ph2 b_ph2b ota
* Wire-load estimates: summing nodes and integrator outputs
Cwbs1p b_s1p 0 10f
Cwbs1n b_s1n 0 10f
Cwbs2p b_s2p 0 10f
Cwbs2n b_s2n 0 10f
Cwbo1p b_o1p 0 20f
Cwbo1n b_o1n 0 20f
* Comparator input plus wire, estimate
Cwbo2p b_o2p 0 30f
Cwbo2n b_o2n 0 30f
* Loop probes: differential at the OTA outputs, common mode at the CMFB sense inputs
Vd1bp b_o1p b_x1p dc 0 ac 0
Vd1bn b_o1n b_x1n dc 0 ac 0 180
Id1bp 0 b_o1p dc 0 ac 0
Id1bn 0 b_o1n dc 0 ac 0 180
Vc1bp b_c1p b_o1p dc 0 ac 0
Vc1bn b_c1n b_o1n dc 0 ac 0
Ic1bp 0 b_c1p dc 0 ac 0
Ic1bn 0 b_c1n dc 0 ac 0
Vd2bp b_o2p b_x2p dc 0 ac 0
Vd2bn b_o2n b_x2n dc 0 ac 0 180
Id2bp 0 b_o2p dc 0 ac 0
Id2bn 0 b_o2n dc 0 ac 0 180
Vc2bp b_c2p b_o2p dc 0 ac 0
Vc2bn b_c2n b_o2n dc 0 ac 0
Ic2bp 0 b_c2p dc 0 ac 0
Ic2bn 0 b_c2n dc 0 ac 0
* Operating point only: the summing nodes and the CMFB gates float at DC in a frozen phase, so
* these 1 Gohm paths give them the DC that the clocked circuit settles to. They fall below a
* tenth of the node admittance above 2 kHz, far under every crossover.
Rs1bp b_s1p b_vcmi 1e9
Rs1bn b_s1n b_vcmi 1e9
Rs2bp b_s2p b_vcmi 1e9
Rs2bn b_s2n b_vcmi 1e9
Ecm1b b_cm1 0 vol='(v(b_c1p)+v(b_c1n))/2 + v(xota1b.vbn) - v(b_vcm)'
Rcm1b b_cm1 xota1b.cmc 1e9
Ecm2b b_cm2 0 vol='(v(b_c2p)+v(b_c2n))/2 + v(xota2b.vbn) - v(b_vcm)'
Rcm2b b_cm2 xota2b.cmc 1e9

* A1 in the preamp on its pads, loaded by int1 held in one phase. Its differential loop is
* opened at its inputs (GP, GN against SUMP, SUMN) and its common-mode loop at its sense
* resistors, which the outer nodes reach by their inner names.
.subckt a1_loop GP GN SUMP SUMN OUTP OUTN PH1 PH1B PH2 PH2B DP DPB DN DNB

* supplies through the package pads
Vdd VDDB 0 {vdd}
xpvdd VDDB VDD pad
Vss VSSB 0 0
xpvss VSSB VSS pad
xref VCM VCMI VREFP VREFN references
Ibg1 VDDB IB_G1 5u
Iba1 VDDB IB_A1 5u
Vinit INIT 0 0

* capsule and its pad
Vsrc SOURCE 0 0
xcap SOURCE MIC_BOARD capsule
xpmic MIC_BOARD MIC pad

xg1 VDD VSS MIC REF SUMP SUMN VCM IB_G1 INIT g1
xa1 VDD VSS GP GN OUTP OUTN VCM IB_A1 a1
xfb VSS SUMP SUMN OUTP OUTN prefb

* wire-load estimates, as in the preamp
Cw_mic MIC VSS 20f
Cw_sump SUMP VSS 10f
Cw_sumn SUMN VSS 10f
Cw_outp OUTP VSS 30f
Cw_outn OUTN VSS 30f

* OTA1 is left out: in PH1 its virtual ground holds the summing nodes at VCMI and its outputs
* rest at VCM, so those nodes go to the references. The resonator inputs rest at VCM as well.
Xint1 VDD VSS OUTP OUTN VCMI VCMI VCM VCM VCM VCMI VREFP VREFN VCM VCM
+ PH1 PH1B PH1 PH2 PH2B DP DPB DN DNB int1_sc
.ends

.option rshunt=1e13

* PH1: Cs1 samples the preamp outputs
xpa pa_gp pa_gn pa_sump pa_sumn pa_outp pa_outn a_ph1 a_ph1b a_ph2 a_ph2b a_dp a_dpb a_dn a_dnb a1_loop
* PH2: Cs1 off the preamp outputs, the DAC on
xpb pb_gp pb_gn pb_sump pb_sumn pb_outp pb_outn b_ph1 b_ph1b b_ph2 b_ph2b b_dp b_dpb b_dn b_dnb a1_loop

* Differential probes: a voltage in series with each input, a current into it
Vd3ap pa_gp pa_sump dc 0 ac 0
Vd3an pa_gn pa_sumn dc 0 ac 0 180
Id3ap 0 pa_gp dc 0 ac 0
Id3an 0 pa_gn dc 0 ac 0 180
Vd3bp pb_gp pb_sump dc 0 ac 0
Vd3bn pb_gn pb_sumn dc 0 ac 0 180
Id3bp 0 pb_gp dc 0 ac 0
Id3bn 0 pb_gn dc 0 ac 0 180

* Common-mode probes at the sense resistors. A current across each resistor is a voltage of
* I R in series with it (its Norton form), and a current into the sense node is the shunt
* injection; R is read from the first run at 1 Hz, where the sense gates draw nothing.
Ic3ap pa_outp xpa.xa1.senp dc 0 ac 0
Ic3an pa_outn xpa.xa1.senn dc 0 ac 0
Is3ap 0 xpa.xa1.senp dc 0 ac 0
Is3an 0 xpa.xa1.senn dc 0 ac 0
Ic3bp pb_outp xpb.xa1.senp dc 0 ac 0
Ic3bn pb_outn xpb.xa1.senn dc 0 ac 0
Is3bp 0 xpb.xa1.senp dc 0 ac 0
Is3bn 0 xpb.xa1.senn dc 0 ac 0

.control
set num_threads=1
save v(a_x1p) v(a_x1n) v(a_o1p) v(a_o1n) v(a_c1p) v(a_c1n) v(a_x2p) v(a_x2n) v(a_o2p) v(a_o2n)
save v(a_c2p) v(a_c2n) i(vd1ap) i(vd1an) i(vc1ap) i(vc1an) i(vd2ap) i(vd2an) i(vc2ap) i(vc2an) v(b_x1p)
save v(b_x1n) v(b_o1p) v(b_o1n) v(b_c1p) v(b_c1n) v(b_x2p) v(b_x2n) v(b_o2p) v(b_o2n) v(b_c2p) v(b_c2n)
save i(vd1bp) i(vd1bn) i(vc1bp) i(vc1bn) i(vd2bp) i(vd2bn) i(vc2bp) i(vc2bn) v(a_s1p) v(b_s1p)
save v(pa_sump) v(pa_sumn) v(pa_gp) v(pa_gn) v(pa_outp) v(pa_outn) v(xpa.xa1.senp) v(xpa.xa1.senn)
save v(pb_sump) v(pb_sumn) v(pb_gp) v(pb_gn) v(pb_outp) v(pb_outn) v(xpb.xa1.senp) v(xpb.xa1.senn)
save i(vd3ap) i(vd3an) i(vd3bp) i(vd3bn)
op
print v(a_o1p) v(a_o2p) v(b_o1p) v(b_o2p) v(a_s1p) v(b_s1p)
* V injection, ota1 differential
alter Vd1ap acmag=0.5
alter Vd1an acmag=0.5
alter Vd1bp acmag=0.5
alter Vd1bn acmag=0.5
ac dec 20 10k 2g
alter Vd1ap acmag=0
alter Vd1an acmag=0
alter Vd1bp acmag=0
alter Vd1bn acmag=0
* I injection, ota1 differential
alter Id1ap acmag=0.5
alter Id1an acmag=0.5
alter Id1bp acmag=0.5
alter Id1bn acmag=0.5
ac dec 20 10k 2g
alter Id1ap acmag=0
alter Id1an acmag=0
alter Id1bp acmag=0
alter Id1bn acmag=0
* V injection, ota1 common mode
alter Vc1ap acmag=0.5
alter Vc1an acmag=0.5
alter Vc1bp acmag=0.5
alter Vc1bn acmag=0.5
ac dec 20 10k 2g
alter Vc1ap acmag=0
alter Vc1an acmag=0
alter Vc1bp acmag=0
alter Vc1bn acmag=0
* I injection, ota1 common mode
alter Ic1ap acmag=0.5
alter Ic1an acmag=0.5
alter Ic1bp acmag=0.5
alter Ic1bn acmag=0.5
ac dec 20 10k 2g
alter Ic1ap acmag=0
alter Ic1an acmag=0
alter Ic1bp acmag=0
alter Ic1bn acmag=0
* V injection, ota2 differential
alter Vd2ap acmag=0.5
alter Vd2an acmag=0.5
alter Vd2bp acmag=0.5
alter Vd2bn acmag=0.5
ac dec 20 10k 2g
alter Vd2ap acmag=0
alter Vd2an acmag=0
alter Vd2bp acmag=0
alter Vd2bn acmag=0
* I injection, ota2 differential
alter Id2ap acmag=0.5
alter Id2an acmag=0.5
alter Id2bp acmag=0.5
alter Id2bn acmag=0.5
ac dec 20 10k 2g
alter Id2ap acmag=0
alter Id2an acmag=0
alter Id2bp acmag=0
alter Id2bn acmag=0
* V injection, ota2 common mode
alter Vc2ap acmag=0.5
alter Vc2an acmag=0.5
alter Vc2bp acmag=0.5
alter Vc2bn acmag=0.5
ac dec 20 10k 2g
alter Vc2ap acmag=0
alter Vc2an acmag=0
alter Vc2bp acmag=0
alter Vc2bn acmag=0
* I injection, ota2 common mode
alter Ic2ap acmag=0.5
alter Ic2an acmag=0.5
alter Ic2bp acmag=0.5
alter Ic2bn acmag=0.5
ac dec 20 10k 2g
alter Ic2ap acmag=0
alter Ic2an acmag=0
alter Ic2bp acmag=0
alter Ic2bn acmag=0

* Loop gains, double injection
let tv = -(ac1.v(a_x1p) - ac1.v(a_x1n))/(ac1.v(a_o1p) - ac1.v(a_o1n))
let ix = ac2.i(vd1ap) - ac2.i(vd1an)
let ti = ix/(1 - ix)
let t_ota1_dm_ph1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac1.v(b_x1p) - ac1.v(b_x1n))/(ac1.v(b_o1p) - ac1.v(b_o1n))
let ix = ac2.i(vd1bp) - ac2.i(vd1bn)
let ti = ix/(1 - ix)
let t_ota1_dm_ph2 = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac3.v(a_o1p) + ac3.v(a_o1n))/(ac3.v(a_c1p) + ac3.v(a_c1n))
let ix = ac4.i(vc1ap) + ac4.i(vc1an)
let ti = ix/(1 - ix)
let t_ota1_cm_ph1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac3.v(b_o1p) + ac3.v(b_o1n))/(ac3.v(b_c1p) + ac3.v(b_c1n))
let ix = ac4.i(vc1bp) + ac4.i(vc1bn)
let ti = ix/(1 - ix)
let t_ota1_cm_ph2 = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac5.v(a_x2p) - ac5.v(a_x2n))/(ac5.v(a_o2p) - ac5.v(a_o2n))
let ix = ac6.i(vd2ap) - ac6.i(vd2an)
let ti = ix/(1 - ix)
let t_ota2_dm_ph1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac5.v(b_x2p) - ac5.v(b_x2n))/(ac5.v(b_o2p) - ac5.v(b_o2n))
let ix = ac6.i(vd2bp) - ac6.i(vd2bn)
let ti = ix/(1 - ix)
let t_ota2_dm_ph2 = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac7.v(a_o2p) + ac7.v(a_o2n))/(ac7.v(a_c2p) + ac7.v(a_c2n))
let ix = ac8.i(vc2ap) + ac8.i(vc2an)
let ti = ix/(1 - ix)
let t_ota2_cm_ph1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac7.v(b_o2p) + ac7.v(b_o2n))/(ac7.v(b_c2p) + ac7.v(b_c2n))
let ix = ac8.i(vc2bp) + ac8.i(vc2bn)
let ti = ix/(1 - ix)
let t_ota2_cm_ph2 = (tv*ti - 1)/(tv + ti + 2)

* Files for the stability post, and phase margins
wrdata loop_ota1_dm_ph1.txt t_ota1_dm_ph1
let mag_ota1_dm_ph1 = abs(t_ota1_dm_ph1)
let phs_ota1_dm_ph1 = cph(t_ota1_dm_ph1)*180/pi
meas ac fc_ota1_dm_ph1 when mag_ota1_dm_ph1=1 fall=1
meas ac ph_ota1_dm_ph1 find phs_ota1_dm_ph1 at=fc_ota1_dm_ph1
let pm_ota1_dm_ph1 = 180 + ph_ota1_dm_ph1
let fc_mhz_ota1_dm_ph1 = fc_ota1_dm_ph1/1e6
print pm_ota1_dm_ph1 fc_mhz_ota1_dm_ph1
wrdata loop_ota1_dm_ph2.txt t_ota1_dm_ph2
let mag_ota1_dm_ph2 = abs(t_ota1_dm_ph2)
let phs_ota1_dm_ph2 = cph(t_ota1_dm_ph2)*180/pi
meas ac fc_ota1_dm_ph2 when mag_ota1_dm_ph2=1 fall=1
meas ac ph_ota1_dm_ph2 find phs_ota1_dm_ph2 at=fc_ota1_dm_ph2
let pm_ota1_dm_ph2 = 180 + ph_ota1_dm_ph2
let fc_mhz_ota1_dm_ph2 = fc_ota1_dm_ph2/1e6
print pm_ota1_dm_ph2 fc_mhz_ota1_dm_ph2
wrdata loop_ota1_cm_ph1.txt t_ota1_cm_ph1
let mag_ota1_cm_ph1 = abs(t_ota1_cm_ph1)
let phs_ota1_cm_ph1 = cph(t_ota1_cm_ph1)*180/pi
meas ac fc_ota1_cm_ph1 when mag_ota1_cm_ph1=1 fall=1
meas ac ph_ota1_cm_ph1 find phs_ota1_cm_ph1 at=fc_ota1_cm_ph1
let pm_ota1_cm_ph1 = 180 + ph_ota1_cm_ph1
let fc_mhz_ota1_cm_ph1 = fc_ota1_cm_ph1/1e6
print pm_ota1_cm_ph1 fc_mhz_ota1_cm_ph1
wrdata loop_ota1_cm_ph2.txt t_ota1_cm_ph2
let mag_ota1_cm_ph2 = abs(t_ota1_cm_ph2)
let phs_ota1_cm_ph2 = cph(t_ota1_cm_ph2)*180/pi
meas ac fc_ota1_cm_ph2 when mag_ota1_cm_ph2=1 fall=1
meas ac ph_ota1_cm_ph2 find phs_ota1_cm_ph2 at=fc_ota1_cm_ph2
let pm_ota1_cm_ph2 = 180 + ph_ota1_cm_ph2
let fc_mhz_ota1_cm_ph2 = fc_ota1_cm_ph2/1e6
print pm_ota1_cm_ph2 fc_mhz_ota1_cm_ph2
wrdata loop_ota2_dm_ph1.txt t_ota2_dm_ph1
let mag_ota2_dm_ph1 = abs(t_ota2_dm_ph1)
let phs_ota2_dm_ph1 = cph(t_ota2_dm_ph1)*180/pi
meas ac fc_ota2_dm_ph1 when mag_ota2_dm_ph1=1 fall=1
meas ac ph_ota2_dm_ph1 find phs_ota2_dm_ph1 at=fc_ota2_dm_ph1
let pm_ota2_dm_ph1 = 180 + ph_ota2_dm_ph1
let fc_mhz_ota2_dm_ph1 = fc_ota2_dm_ph1/1e6
print pm_ota2_dm_ph1 fc_mhz_ota2_dm_ph1
wrdata loop_ota2_dm_ph2.txt t_ota2_dm_ph2
let mag_ota2_dm_ph2 = abs(t_ota2_dm_ph2)
let phs_ota2_dm_ph2 = cph(t_ota2_dm_ph2)*180/pi
meas ac fc_ota2_dm_ph2 when mag_ota2_dm_ph2=1 fall=1
meas ac ph_ota2_dm_ph2 find phs_ota2_dm_ph2 at=fc_ota2_dm_ph2
let pm_ota2_dm_ph2 = 180 + ph_ota2_dm_ph2
let fc_mhz_ota2_dm_ph2 = fc_ota2_dm_ph2/1e6
print pm_ota2_dm_ph2 fc_mhz_ota2_dm_ph2
wrdata loop_ota2_cm_ph1.txt t_ota2_cm_ph1
let mag_ota2_cm_ph1 = abs(t_ota2_cm_ph1)
let phs_ota2_cm_ph1 = cph(t_ota2_cm_ph1)*180/pi
meas ac fc_ota2_cm_ph1 when mag_ota2_cm_ph1=1 fall=1
meas ac ph_ota2_cm_ph1 find phs_ota2_cm_ph1 at=fc_ota2_cm_ph1
let pm_ota2_cm_ph1 = 180 + ph_ota2_cm_ph1
let fc_mhz_ota2_cm_ph1 = fc_ota2_cm_ph1/1e6
print pm_ota2_cm_ph1 fc_mhz_ota2_cm_ph1
wrdata loop_ota2_cm_ph2.txt t_ota2_cm_ph2
let mag_ota2_cm_ph2 = abs(t_ota2_cm_ph2)
let phs_ota2_cm_ph2 = cph(t_ota2_cm_ph2)*180/pi
meas ac fc_ota2_cm_ph2 when mag_ota2_cm_ph2=1 fall=1
meas ac ph_ota2_cm_ph2 find phs_ota2_cm_ph2 at=fc_ota2_cm_ph2
let pm_ota2_cm_ph2 = 180 + ph_ota2_cm_ph2
let fc_mhz_ota2_cm_ph2 = fc_ota2_cm_ph2/1e6
print pm_ota2_cm_ph2 fc_mhz_ota2_cm_ph2

* A1 loops, both phases at once
* V injection, differential
alter Vd3ap acmag=0.5
alter Vd3an acmag=0.5
alter Vd3bp acmag=0.5
alter Vd3bn acmag=0.5
ac dec 40 1 1g
alter Vd3ap acmag=0
alter Vd3an acmag=0
alter Vd3bp acmag=0
alter Vd3bn acmag=0
* I injection, differential
alter Id3ap acmag=0.5
alter Id3an acmag=0.5
alter Id3bp acmag=0.5
alter Id3bn acmag=0.5
ac dec 40 1 1g
alter Id3ap acmag=0
alter Id3an acmag=0
alter Id3bp acmag=0
alter Id3bn acmag=0
* V injection, common mode
alter Ic3ap acmag=0.5
alter Ic3an acmag=0.5
alter Ic3bp acmag=0.5
alter Ic3bn acmag=0.5
ac dec 40 1 1g
alter Ic3ap acmag=0
alter Ic3an acmag=0
alter Ic3bp acmag=0
alter Ic3bn acmag=0
* I injection, common mode
alter Is3ap acmag=0.5
alter Is3an acmag=0.5
alter Is3bp acmag=0.5
alter Is3bn acmag=0.5
ac dec 40 1 1g

* Differential loop gains
let tv = -(ac9.v(pa_sump) - ac9.v(pa_sumn))/(ac9.v(pa_gp) - ac9.v(pa_gn))
let ix = ac10.i(vd3ap) - ac10.i(vd3an)
let ti = ix/(1 - ix)
let t_a1_dm_ph1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac9.v(pb_sump) - ac9.v(pb_sumn))/(ac9.v(pb_gp) - ac9.v(pb_gn))
let ix = ac10.i(vd3bp) - ac10.i(vd3bn)
let ti = ix/(1 - ix)
let t_a1_dm_ph2 = (tv*ti - 1)/(tv + ti + 2)

* Common-mode loop gains. The forward side is the sense node, the return side A1 and the
* resistor, so the series voltage sits between the resistor and the sense node.
let vs = ac11.v(xpa.xa1.senp) + ac11.v(xpa.xa1.senn)
let vo = ac11.v(pa_outp) + ac11.v(pa_outn)
let rsense = real((vs[0] - vo[0]))
let tv = -(vs - rsense)/vs
let ir = (ac12.v(xpa.xa1.senp) + ac12.v(xpa.xa1.senn) - ac12.v(pa_outp) - ac12.v(pa_outn))/rsense
let ti = ir/(1 - ir)
let t_a1_cm_ph1 = (tv*ti - 1)/(tv + ti + 2)
let vs = ac11.v(xpb.xa1.senp) + ac11.v(xpb.xa1.senn)
let vo = ac11.v(pb_outp) + ac11.v(pb_outn)
let rsense = real((vs[0] - vo[0]))
let tv = -(vs - rsense)/vs
let ir = (ac12.v(xpb.xa1.senp) + ac12.v(xpb.xa1.senn) - ac12.v(pb_outp) - ac12.v(pb_outn))/rsense
let ti = ir/(1 - ir)
let t_a1_cm_ph2 = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_a1_dm_ph1.txt t_a1_dm_ph1
let mag_a1_dm_ph1 = abs(t_a1_dm_ph1)
let phs_a1_dm_ph1 = cph(t_a1_dm_ph1)*180/pi
meas ac fc_a1_dm_ph1 when mag_a1_dm_ph1=1 fall=1
meas ac ph_a1_dm_ph1 find phs_a1_dm_ph1 at=fc_a1_dm_ph1
let pm_a1_dm_ph1 = 180 + ph_a1_dm_ph1
let fc_mhz_a1_dm_ph1 = fc_a1_dm_ph1/1e6
print pm_a1_dm_ph1 fc_mhz_a1_dm_ph1
wrdata loop_a1_dm_ph2.txt t_a1_dm_ph2
let mag_a1_dm_ph2 = abs(t_a1_dm_ph2)
let phs_a1_dm_ph2 = cph(t_a1_dm_ph2)*180/pi
meas ac fc_a1_dm_ph2 when mag_a1_dm_ph2=1 fall=1
meas ac ph_a1_dm_ph2 find phs_a1_dm_ph2 at=fc_a1_dm_ph2
let pm_a1_dm_ph2 = 180 + ph_a1_dm_ph2
let fc_mhz_a1_dm_ph2 = fc_a1_dm_ph2/1e6
print pm_a1_dm_ph2 fc_mhz_a1_dm_ph2
wrdata loop_a1_cm_ph1.txt t_a1_cm_ph1
let mag_a1_cm_ph1 = abs(t_a1_cm_ph1)
let phs_a1_cm_ph1 = cph(t_a1_cm_ph1)*180/pi
meas ac fc_a1_cm_ph1 when mag_a1_cm_ph1=1 fall=1
meas ac ph_a1_cm_ph1 find phs_a1_cm_ph1 at=fc_a1_cm_ph1
let pm_a1_cm_ph1 = 180 + ph_a1_cm_ph1
let fc_mhz_a1_cm_ph1 = fc_a1_cm_ph1/1e6
print pm_a1_cm_ph1 fc_mhz_a1_cm_ph1
wrdata loop_a1_cm_ph2.txt t_a1_cm_ph2
let mag_a1_cm_ph2 = abs(t_a1_cm_ph2)
let phs_a1_cm_ph2 = cph(t_a1_cm_ph2)*180/pi
meas ac fc_a1_cm_ph2 when mag_a1_cm_ph2=1 fall=1
meas ac ph_a1_cm_ph2 find phs_a1_cm_ph2 at=fc_a1_cm_ph2
let pm_a1_cm_ph2 = 180 + ph_a1_cm_ph2
let fc_mhz_a1_cm_ph2 = fc_a1_cm_ph2/1e6
print pm_a1_cm_ph2 fc_mhz_a1_cm_ph2
.endc
.end
