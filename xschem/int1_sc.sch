v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {int1_sc: bottom-plate sampling integrator, Cs1 = 1 pF, Ci1 = 2 pF per side} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=VINP}
C {devices/ipin.sym} 0 90 0 0 {name=p4 lab=VINN}
C {devices/iopin.sym} 0 120 0 0 {name=p5 lab=SUMP}
C {devices/iopin.sym} 0 150 0 0 {name=p6 lab=SUMN}
C {devices/ipin.sym} 0 180 0 0 {name=p7 lab=OUTP}
C {devices/ipin.sym} 0 210 0 0 {name=p8 lab=OUTN}
C {devices/ipin.sym} 0 240 0 0 {name=p9 lab=VCM}
C {devices/ipin.sym} 0 270 0 0 {name=p10 lab=VCMI}
C {devices/ipin.sym} 0 300 0 0 {name=p11 lab=VREFP}
C {devices/ipin.sym} 0 330 0 0 {name=p12 lab=VREFN}
C {devices/ipin.sym} 0 360 0 0 {name=p13 lab=RESP}
C {devices/ipin.sym} 0 390 0 0 {name=p14 lab=RESN}
C {devices/ipin.sym} 0 420 0 0 {name=p15 lab=PH1}
C {devices/ipin.sym} 0 450 0 0 {name=p16 lab=PH1B}
C {devices/ipin.sym} 0 480 0 0 {name=p17 lab=PH1E}
C {devices/ipin.sym} 0 510 0 0 {name=p18 lab=PH2}
C {devices/ipin.sym} 0 540 0 0 {name=p19 lab=PH2B}
C {devices/ipin.sym} 0 570 0 0 {name=p20 lab=DP}
C {devices/ipin.sym} 0 600 0 0 {name=p21 lab=DPB}
C {devices/ipin.sym} 0 630 0 0 {name=p22 lab=DN}
C {devices/ipin.sym} 0 660 0 0 {name=p23 lab=DNB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CSP1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l1 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 300 30 0 0 {name=l2 sig_type=std_logic lab=BP}
T {Cs1 unit 1 of 4, 250 fF} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=CSP2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l3 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 720 30 0 0 {name=l4 sig_type=std_logic lab=BP}
T {Cs1 unit 2 of 4, 250 fF} 660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 0 0 0 {name=CSP3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l5 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l6 sig_type=std_logic lab=BP}
T {Cs1 unit 3 of 4, 250 fF} 1080 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=CSP4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l7 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l8 sig_type=std_logic lab=BP}
T {Cs1 unit 4 of 4, 250 fF} 1500 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 0 0 0 {name=CIP1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -30 0 0 {name=l9 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 1980 30 0 0 {name=l10 sig_type=std_logic lab=OUTP}
T {Ci1 unit 1 of 8, 250 fF} 1920 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CIP2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l11 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l12 sig_type=std_logic lab=OUTP}
T {Ci1 unit 2 of 8, 250 fF} 2340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 260 0 0 {name=CIP3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 230 0 0 {name=l13 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 300 290 0 0 {name=l14 sig_type=std_logic lab=OUTP}
T {Ci1 unit 3 of 8, 250 fF} 240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 260 0 0 {name=CIP4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 0 {name=l15 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 720 290 0 0 {name=l16 sig_type=std_logic lab=OUTP}
T {Ci1 unit 4 of 8, 250 fF} 660 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 260 0 0 {name=CIP5 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 230 0 0 {name=l17 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 1140 290 0 0 {name=l18 sig_type=std_logic lab=OUTP}
T {Ci1 unit 5 of 8, 250 fF} 1080 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 260 0 0 {name=CIP6 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l19 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 1560 290 0 0 {name=l20 sig_type=std_logic lab=OUTP}
T {Ci1 unit 6 of 8, 250 fF} 1500 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 260 0 0 {name=CIP7 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 230 0 0 {name=l21 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 1980 290 0 0 {name=l22 sig_type=std_logic lab=OUTP}
T {Ci1 unit 7 of 8, 250 fF} 1920 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 260 0 0 {name=CIP8 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l23 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 2400 290 0 0 {name=l24 sig_type=std_logic lab=OUTP}
T {Ci1 unit 8 of 8, 250 fF} 2340 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 520 0 0 {name=MNINP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 490 0 0 {name=l25 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 280 520 0 0 {name=l26 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 320 550 0 0 {name=l27 sig_type=std_logic lab=VINP}
C {devices/lab_pin.sym} 320 520 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {input gate, 1 pF settles in under 5 ns} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 520 0 0 {name=MPINP
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 550 0 0 {name=l29 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 700 520 0 0 {name=l30 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 740 490 0 0 {name=l31 sig_type=std_logic lab=VINP}
C {devices/lab_pin.sym} 740 520 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {PMOS half, twice the NMOS width} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 520 0 0 {name=MNDPP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 490 0 0 {name=l33 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l34 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1160 550 0 0 {name=l35 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 1160 520 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {DAC gate for Y = 1} 1080 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 520 0 0 {name=MPDPP
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l37 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l38 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 1580 490 0 0 {name=l39 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {PMOS half, twice the NMOS width} 1500 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 520 0 0 {name=MNDNP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 490 0 0 {name=l41 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1960 520 0 0 {name=l42 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 2000 550 0 0 {name=l43 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 2000 520 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {DAC gate for Y = 0} 1920 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 520 0 0 {name=MPDNP
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 550 0 0 {name=l45 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l46 sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 2420 490 0 0 {name=l47 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 2420 520 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {PMOS half, twice the NMOS width} 2340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=MNEP
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 750 0 0 {name=l49 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 280 780 0 0 {name=l50 sig_type=std_logic lab=PH1E}
C {devices/lab_pin.sym} 320 810 0 0 {name=l51 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 320 780 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {bottom plate to VCMI, opens first} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=MNSP
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 750 0 0 {name=l53 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 700 780 0 0 {name=l54 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 740 810 0 0 {name=l55 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 740 780 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {bottom plate to the summing node} 660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 780 0 0 {name=CRP model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 750 0 0 {name=l57 sig_type=std_logic lab=RTP}
C {devices/lab_pin.sym} 1140 810 0 0 {name=l58 sig_type=std_logic lab=RBP}
T {Cr, 5 fF, 2.5e-3 of Ci1} 1080 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 780 0 0 {name=MNRSP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l59 sig_type=std_logic lab=RTP}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l60 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 1580 810 0 0 {name=l61 sig_type=std_logic lab=RESP}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {samples int2 in PH1} 1500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 780 0 0 {name=MPRSP
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 810 0 0 {name=l63 sig_type=std_logic lab=RTP}
C {devices/lab_pin.sym} 1960 780 0 0 {name=l64 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 2000 750 0 0 {name=l65 sig_type=std_logic lab=RESP}
C {devices/lab_pin.sym} 2000 780 0 0 {name=l66 sig_type=std_logic lab=VDD}
T {PMOS half, twice the NMOS width} 1920 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 780 0 0 {name=MNRCP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l67 sig_type=std_logic lab=RTP}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l68 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 2420 810 0 0 {name=l69 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2420 780 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {returns the top plate to VCM in PH2} 2340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1040 0 0 {name=MPRCP
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l71 sig_type=std_logic lab=RTP}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l72 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l73 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l74 sig_type=std_logic lab=VDD}
T {PMOS half, twice the NMOS width} 240 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=MREP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1010 0 0 {name=l75 sig_type=std_logic lab=RBP}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l76 sig_type=std_logic lab=PH1E}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l77 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {Cr bottom plate to VCMI} 660 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1040 0 0 {name=MRSP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1010 0 0 {name=l79 sig_type=std_logic lab=RBP}
C {devices/lab_pin.sym} 1120 1040 0 0 {name=l80 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1160 1070 0 0 {name=l81 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 1160 1040 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {crossed into the other summing node, so the resonator feedback is negative} 1080 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1040 0 0 {name=CSN1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1010 0 0 {name=l83 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 1560 1070 0 0 {name=l84 sig_type=std_logic lab=BN}
T {Cs1 unit 1 of 4, 250 fF} 1500 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 1040 0 0 {name=CSN2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1010 0 0 {name=l85 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 1980 1070 0 0 {name=l86 sig_type=std_logic lab=BN}
T {Cs1 unit 2 of 4, 250 fF} 1920 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1040 0 0 {name=CSN3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1010 0 0 {name=l87 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 2400 1070 0 0 {name=l88 sig_type=std_logic lab=BN}
T {Cs1 unit 3 of 4, 250 fF} 2340 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1300 0 0 {name=CSN4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1270 0 0 {name=l89 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 300 1330 0 0 {name=l90 sig_type=std_logic lab=BN}
T {Cs1 unit 4 of 4, 250 fF} 240 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1300 0 0 {name=CIN1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l91 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l92 sig_type=std_logic lab=OUTN}
T {Ci1 unit 1 of 8, 250 fF} 660 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1300 0 0 {name=CIN2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1270 0 0 {name=l93 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 1140 1330 0 0 {name=l94 sig_type=std_logic lab=OUTN}
T {Ci1 unit 2 of 8, 250 fF} 1080 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1300 0 0 {name=CIN3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1270 0 0 {name=l95 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 1560 1330 0 0 {name=l96 sig_type=std_logic lab=OUTN}
T {Ci1 unit 3 of 8, 250 fF} 1500 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 1300 0 0 {name=CIN4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1270 0 0 {name=l97 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 1980 1330 0 0 {name=l98 sig_type=std_logic lab=OUTN}
T {Ci1 unit 4 of 8, 250 fF} 1920 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1300 0 0 {name=CIN5 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1270 0 0 {name=l99 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 2400 1330 0 0 {name=l100 sig_type=std_logic lab=OUTN}
T {Ci1 unit 5 of 8, 250 fF} 2340 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1560 0 0 {name=CIN6 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l101 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 300 1590 0 0 {name=l102 sig_type=std_logic lab=OUTN}
T {Ci1 unit 6 of 8, 250 fF} 240 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1560 0 0 {name=CIN7 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1530 0 0 {name=l103 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 720 1590 0 0 {name=l104 sig_type=std_logic lab=OUTN}
T {Ci1 unit 7 of 8, 250 fF} 660 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1560 0 0 {name=CIN8 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1530 0 0 {name=l105 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 1140 1590 0 0 {name=l106 sig_type=std_logic lab=OUTN}
T {Ci1 unit 8 of 8, 250 fF} 1080 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1560 0 0 {name=MNINN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1530 0 0 {name=l107 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 1540 1560 0 0 {name=l108 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 1580 1590 0 0 {name=l109 sig_type=std_logic lab=VINN}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {input gate, 1 pF settles in under 5 ns} 1500 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 1560 0 0 {name=MPINN
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 1590 0 0 {name=l111 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 1960 1560 0 0 {name=l112 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l113 sig_type=std_logic lab=VINN}
C {devices/lab_pin.sym} 2000 1560 0 0 {name=l114 sig_type=std_logic lab=VDD}
T {PMOS half, twice the NMOS width} 1920 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1560 0 0 {name=MNDPN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l115 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 2380 1560 0 0 {name=l116 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 2420 1590 0 0 {name=l117 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 2420 1560 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {DAC gate for Y = 1} 2340 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1820 0 0 {name=MPDPN
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1850 0 0 {name=l119 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l120 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 320 1790 0 0 {name=l121 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 320 1820 0 0 {name=l122 sig_type=std_logic lab=VDD}
T {PMOS half, twice the NMOS width} 240 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1820 0 0 {name=MNDNN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1790 0 0 {name=l123 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 700 1820 0 0 {name=l124 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 740 1850 0 0 {name=l125 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 740 1820 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {DAC gate for Y = 0} 660 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1820 0 0 {name=MPDNN
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1850 0 0 {name=l127 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 1120 1820 0 0 {name=l128 sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 1160 1790 0 0 {name=l129 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 1160 1820 0 0 {name=l130 sig_type=std_logic lab=VDD}
T {PMOS half, twice the NMOS width} 1080 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1820 0 0 {name=MNEN
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1790 0 0 {name=l131 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1540 1820 0 0 {name=l132 sig_type=std_logic lab=PH1E}
C {devices/lab_pin.sym} 1580 1850 0 0 {name=l133 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 1580 1820 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {bottom plate to VCMI, opens first} 1500 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1820 0 0 {name=MNSN
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 1790 0 0 {name=l135 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1960 1820 0 0 {name=l136 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 2000 1850 0 0 {name=l137 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 2000 1820 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {bottom plate to the summing node} 1920 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1820 0 0 {name=CRN model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1790 0 0 {name=l139 sig_type=std_logic lab=RTN}
C {devices/lab_pin.sym} 2400 1850 0 0 {name=l140 sig_type=std_logic lab=RBN}
T {Cr, 5 fF, 2.5e-3 of Ci1} 2340 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2080 0 0 {name=MNRSN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2050 0 0 {name=l141 sig_type=std_logic lab=RTN}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l142 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 320 2110 0 0 {name=l143 sig_type=std_logic lab=RESN}
C {devices/lab_pin.sym} 320 2080 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {samples int2 in PH1} 240 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2080 0 0 {name=MPRSN
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 2110 0 0 {name=l145 sig_type=std_logic lab=RTN}
C {devices/lab_pin.sym} 700 2080 0 0 {name=l146 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 740 2050 0 0 {name=l147 sig_type=std_logic lab=RESN}
C {devices/lab_pin.sym} 740 2080 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {PMOS half, twice the NMOS width} 660 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 2080 0 0 {name=MNRCN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 2050 0 0 {name=l149 sig_type=std_logic lab=RTN}
C {devices/lab_pin.sym} 1120 2080 0 0 {name=l150 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1160 2110 0 0 {name=l151 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1160 2080 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {returns the top plate to VCM in PH2} 1080 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 2080 0 0 {name=MPRCN
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 2110 0 0 {name=l153 sig_type=std_logic lab=RTN}
C {devices/lab_pin.sym} 1540 2080 0 0 {name=l154 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 1580 2050 0 0 {name=l155 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1580 2080 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {PMOS half, twice the NMOS width} 1500 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 2080 0 0 {name=MREN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 2050 0 0 {name=l157 sig_type=std_logic lab=RBN}
C {devices/lab_pin.sym} 1960 2080 0 0 {name=l158 sig_type=std_logic lab=PH1E}
C {devices/lab_pin.sym} 2000 2110 0 0 {name=l159 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 2000 2080 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {Cr bottom plate to VCMI} 1920 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2080 0 0 {name=MRSN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 2050 0 0 {name=l161 sig_type=std_logic lab=RBN}
C {devices/lab_pin.sym} 2380 2080 0 0 {name=l162 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 2420 2110 0 0 {name=l163 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 2420 2080 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {crossed into the other summing node, so the resonator feedback is negative} 2340 2140 0 0 0.2 0.2 {}
