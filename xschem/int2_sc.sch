v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {int2_sc: bottom-plate sampling integrator, Cs2 = 0.25 pF, Ci2 = 1 pF per side} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=VINP}
C {devices/ipin.sym} 0 90 0 0 {name=p4 lab=VINN}
C {devices/iopin.sym} 0 120 0 0 {name=p5 lab=SUMP}
C {devices/iopin.sym} 0 150 0 0 {name=p6 lab=SUMN}
C {devices/ipin.sym} 0 180 0 0 {name=p7 lab=OUTP}
C {devices/ipin.sym} 0 210 0 0 {name=p8 lab=OUTN}
C {devices/ipin.sym} 0 240 0 0 {name=p9 lab=VCMI}
C {devices/ipin.sym} 0 270 0 0 {name=p10 lab=VREFP}
C {devices/ipin.sym} 0 300 0 0 {name=p11 lab=VREFN}
C {devices/ipin.sym} 0 330 0 0 {name=p12 lab=PH1}
C {devices/ipin.sym} 0 360 0 0 {name=p13 lab=PH1B}
C {devices/ipin.sym} 0 390 0 0 {name=p14 lab=PH1E}
C {devices/ipin.sym} 0 420 0 0 {name=p15 lab=PH2}
C {devices/ipin.sym} 0 450 0 0 {name=p16 lab=PH2B}
C {devices/ipin.sym} 0 480 0 0 {name=p17 lab=DP}
C {devices/ipin.sym} 0 510 0 0 {name=p18 lab=DPB}
C {devices/ipin.sym} 0 540 0 0 {name=p19 lab=DN}
C {devices/ipin.sym} 0 570 0 0 {name=p20 lab=DNB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CSP1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l1 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 300 30 0 0 {name=l2 sig_type=std_logic lab=BP}
T {Cs2 unit 1 of 1, 250 fF} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=CIP1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l3 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 720 30 0 0 {name=l4 sig_type=std_logic lab=OUTP}
T {Ci2 unit 1 of 4, 250 fF} 660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 0 0 0 {name=CIP2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l5 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l6 sig_type=std_logic lab=OUTP}
T {Ci2 unit 2 of 4, 250 fF} 1080 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=CIP3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l7 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l8 sig_type=std_logic lab=OUTP}
T {Ci2 unit 3 of 4, 250 fF} 1500 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 0 0 0 {name=CIP4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -30 0 0 {name=l9 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 1980 30 0 0 {name=l10 sig_type=std_logic lab=OUTP}
T {Ci2 unit 4 of 4, 250 fF} 1920 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=MNINP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l11 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l12 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l13 sig_type=std_logic lab=VINP}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {input gate, 1 pF settles in under 5 ns} 2340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 260 0 0 {name=MPINP
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 290 0 0 {name=l15 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 280 260 0 0 {name=l16 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 320 230 0 0 {name=l17 sig_type=std_logic lab=VINP}
C {devices/lab_pin.sym} 320 260 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {PMOS half, twice the NMOS width} 240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 260 0 0 {name=MNDPP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 230 0 0 {name=l19 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 700 260 0 0 {name=l20 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 740 290 0 0 {name=l21 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 740 260 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {DAC gate for Y = 1} 660 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 260 0 0 {name=MPDPP
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 290 0 0 {name=l23 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1120 260 0 0 {name=l24 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l25 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 1160 260 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {PMOS half, twice the NMOS width} 1080 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 260 0 0 {name=MNDNP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l27 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l28 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l29 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {DAC gate for Y = 0} 1500 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 260 0 0 {name=MPDNP
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 290 0 0 {name=l31 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1960 260 0 0 {name=l32 sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l33 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 2000 260 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {PMOS half, twice the NMOS width} 1920 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 260 0 0 {name=MNEP
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l35 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l36 sig_type=std_logic lab=PH1E}
C {devices/lab_pin.sym} 2420 290 0 0 {name=l37 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 2420 260 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {bottom plate to VCMI, opens first} 2340 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MNSP
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 490 0 0 {name=l39 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 280 520 0 0 {name=l40 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 320 550 0 0 {name=l41 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 320 520 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {bottom plate to the summing node} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 520 0 0 {name=CSN1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 490 0 0 {name=l43 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 720 550 0 0 {name=l44 sig_type=std_logic lab=BN}
T {Cs2 unit 1 of 1, 250 fF} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 520 0 0 {name=CIN1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 490 0 0 {name=l45 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 1140 550 0 0 {name=l46 sig_type=std_logic lab=OUTN}
T {Ci2 unit 1 of 4, 250 fF} 1080 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 520 0 0 {name=CIN2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 490 0 0 {name=l47 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 1560 550 0 0 {name=l48 sig_type=std_logic lab=OUTN}
T {Ci2 unit 2 of 4, 250 fF} 1500 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 520 0 0 {name=CIN3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 490 0 0 {name=l49 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 1980 550 0 0 {name=l50 sig_type=std_logic lab=OUTN}
T {Ci2 unit 3 of 4, 250 fF} 1920 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 520 0 0 {name=CIN4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 490 0 0 {name=l51 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 2400 550 0 0 {name=l52 sig_type=std_logic lab=OUTN}
T {Ci2 unit 4 of 4, 250 fF} 2340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 780 0 0 {name=MNINN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 750 0 0 {name=l53 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 280 780 0 0 {name=l54 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 320 810 0 0 {name=l55 sig_type=std_logic lab=VINN}
C {devices/lab_pin.sym} 320 780 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {input gate, 1 pF settles in under 5 ns} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 780 0 0 {name=MPINN
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 810 0 0 {name=l57 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 700 780 0 0 {name=l58 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 740 750 0 0 {name=l59 sig_type=std_logic lab=VINN}
C {devices/lab_pin.sym} 740 780 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {PMOS half, twice the NMOS width} 660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 780 0 0 {name=MNDPN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 750 0 0 {name=l61 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l62 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1160 810 0 0 {name=l63 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 1160 780 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {DAC gate for Y = 1} 1080 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 780 0 0 {name=MPDPN
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 810 0 0 {name=l65 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l66 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l67 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {PMOS half, twice the NMOS width} 1500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 780 0 0 {name=MNDNN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 750 0 0 {name=l69 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 1960 780 0 0 {name=l70 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 2000 810 0 0 {name=l71 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 2000 780 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {DAC gate for Y = 0} 1920 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 780 0 0 {name=MPDNN
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 810 0 0 {name=l73 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l74 sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l75 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 2420 780 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {PMOS half, twice the NMOS width} 2340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=MNEN
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l77 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l78 sig_type=std_logic lab=PH1E}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l79 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {bottom plate to VCMI, opens first} 240 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=MNSN
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1010 0 0 {name=l81 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l82 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l83 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {bottom plate to the summing node} 660 1100 0 0 0.2 0.2 {}
