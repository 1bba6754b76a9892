* The cells of a model test
* int1_sc, extracted by Magic
.subckt int1_sc VDD VSS VINP VINN SUMP SUMN OUTP OUTN VCM VCMI VREFP VREFN RESP RESN PH1 PH1B PH1E PH2 PH2B DP DPB DN DNB
X1 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X2 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X3 tp bp sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X4 tp bp sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X5 tn bn sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X6 tn bn sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X7 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X8 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X9 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X10 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X11 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X12 rmp rtp sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X13 rmp rbp sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X15 rmp VCMI sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X16 rmp VCMI sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X17 rmn rtn sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X18 rmn rbn sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X19 rmn VCMI sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X20 rmn VCMI sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X14 VINP PH1 tp VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw1 OUTP SUMP 3e-14
Cw2 SUMN OUTN 3e-14
Cw3 bp tp 2e-14
Cw4 bn tn 1e-14
Cw5 rbp rtp 1e-15
Cw6 OUTP VSS 5e-14
Cw7 rmp VSS 1e-14
Cw8 VSS rmn 1e-14
Cw9 rmp rmn 5e-15
Cw10 rtp rmp 1e-14
.ends int1_sc

* int2_sc
.subckt int2_sc VDD VSS VINP VINN SUMP SUMN OUTP OUTN VCMI VREFP VREFN PH1 PH1B PH1E PH2 DP DPB DN DNB
XCSP1 TP BP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCIP1 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=2 m=1
XCIP2 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=11
+ L=11 MF=1 m=1
XCSN1 TN BN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCDP1 TDP BP sky130_fd_pr__cap_mim_m3_1 W=11.55 L=11.55 MF=1 m=1
XCDN1 TDN BN sky130_fd_pr__cap_mim_m3_1 W=11.55
+ L=11.55 MF=1 m=1
XCIN1 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=3
XMNEP BP PH1E VCMI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
.ends int2_sc
