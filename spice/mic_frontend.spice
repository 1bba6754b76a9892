* Microphone front end

.subckt mic_frontend VDD VSS MIC CLK DOUT VCM VCMI VREFP VREFN IB_G1 IB_A1 IB_OTA1 IB_OTA2 INIT

* Preamplifier
Xpreamp VDD VSS MIC VINP VINN VCM IB_G1 IB_A1 INIT preamp

* Modulator
Xmodulator VDD VSS VINP VINN VCM VCMI VREFP VREFN IB_OTA1 IB_OTA2 CLK Y PH1E modulator

* Delayed output driver
Xdriver VDD VSS Y PH1E DOUT outdrv

* Supply decoupling
Xdecap VDD VSS decap

* Wire loads, estimated
* about 150 um of metal 2 from the preamp to the sampling switches
Cwire_vinp VINP VSS 20f
Cwire_vinn VINN VSS 20f
* about 100 um from the modulator's corner to the driver
Cwire_y Y VSS 10f
Cwire_ph1e PH1E VSS 10f
* DOUT runs to its pad
Cwire_dout DOUT VSS 80f

.ends
