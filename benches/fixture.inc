* Bench fixtures

* Package pad: bond wire and pad capacitance
.subckt pad BOARD DIE
Lbond BOARD DIE 2n
Cpad DIE 0 2p
.ends

* Electret capsule: series and shunt capacitance
.subckt capsule SOURCE MIC
Cseries SOURCE MIC 2.5p
Cshunt MIC 0 2.5p
.ends

* Reference buffer outputs, fixed across supply corners, each behind 200 ohm
.subckt references VCM VCMI VREFP VREFN
Vcm cm_ideal 0 0.90
Vcmi cmi_ideal 0 0.45
Vrefp refp_ideal 0 1.10
Vrefn refn_ideal 0 0.70
Rcm cm_ideal VCM 200
Rcmi cmi_ideal VCMI 200
Rrefp refp_ideal VREFP 200
Rrefn refn_ideal VREFN 200
.ends
