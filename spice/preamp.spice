* Preamplifier

.subckt preamp VDD VSS MIC OUTP OUTN VCM IB_G1 IB_A1 INIT
xg1 VDD VSS MIC REF SUMP SUMN VCM IB_G1 INIT g1
xa1 VDD VSS SUMP SUMN OUTP OUTN VCM IB_A1 a1
xfb VSS SUMP SUMN OUTP OUTN prefb

* wire-load estimates
Cw_mic MIC VSS 20f
Cw_sump SUMP VSS 10f
Cw_sumn SUMN VSS 10f
Cw_outp OUTP VSS 30f
Cw_outn OUTN VSS 30f
.ends
