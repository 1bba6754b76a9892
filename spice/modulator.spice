* Second-order delta-sigma modulator

.subckt modulator VDD VSS VINP VINN VCM VCMI VREFP VREFN IB_OTA1 IB_OTA2 CLK Y PH1E

* Clock phases and DAC gates
Xclkgen VDD VSS CLK Y PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CMP DP DPB DN DNB clkgen

* First integrator, its OTA senses its own outputs for the CMFB
Xint1 VDD VSS VINP VINN S1P S1N O1P O1N VCM VCMI VREFP VREFN O2P O2N
+ PH1 PH1B PH1E PH2 PH2B DP DPB DN DNB int1_sc
Xota1 VDD VSS S1N S1P O1P O1N O1P O1N VCM IB_OTA1 PH1 PH1B PH2 PH2B ota

* Second integrator at a quarter of the first's gain
Xint2 VDD VSS O1P O1N S2P S2N O2P O2N VCMI VREFP VREFN
+ PH1 PH1B PH1E PH2 DP DPB DN DNB int2_sc
Xota2 VDD VSS S2N S2P O2P O2N O2P O2N VCM IB_OTA2 PH1 PH1B PH2 PH2B ota

* Quantizer on the second integrator
Xcomparator VDD VSS O2P O2N CMP Y YB comparator

* Wire loads, estimated
* phase lines run about 300 um along both integrators and OTAs, with a branch to each
Cwire_ph1 PH1 VSS 50f
Cwire_ph1b PH1B VSS 50f
Cwire_ph1e PH1E VSS 50f
Cwire_ph1eb PH1EB VSS 20f
Cwire_ph2 PH2 VSS 50f
Cwire_ph2b PH2B VSS 50f
Cwire_ph2e PH2E VSS 20f
Cwire_ph2eb PH2EB VSS 20f
Cwire_dp DP VSS 40f
Cwire_dpb DPB VSS 40f
Cwire_dn DN VSS 40f
Cwire_dnb DNB VSS 40f
Cwire_cmp CMP VSS 30f
* comparator output to clkgen
Cwire_y Y VSS 10f
* summing nodes, a short run from the capacitor array to the OTA gates
Cwire_s1p S1P VSS 10f
Cwire_s1n S1N VSS 10f
Cwire_s2p S2P VSS 10f
Cwire_s2n S2N VSS 10f
* integrator outputs to the next stage, the resonator and the comparator
Cwire_o1p O1P VSS 20f
Cwire_o1n O1N VSS 20f
Cwire_o2p O2P VSS 20f
Cwire_o2n O2N VSS 20f
* reference rails along both DAC switch rows
Cwire_vrefp VREFP VSS 30f
Cwire_vrefn VREFN VSS 30f
Cwire_vcmi VCMI VSS 30f

.ends
