v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1400 -800 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1400 -760 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -1100 -220 0 0 {name=p3 lab=VINP}
C {devices/ipin.sym} -1100 780 0 0 {name=p4 lab=VINN}
C {devices/iopin.sym} 1700 -140 0 1 {name=p5 lab=SUMP}
C {devices/iopin.sym} 1700 860 0 1 {name=p6 lab=SUMN}
C {devices/ipin.sym} 1700 -400 0 1 {name=p7 lab=OUTP}
C {devices/ipin.sym} 1700 600 0 1 {name=p8 lab=OUTN}
C {devices/ipin.sym} -1400 -720 0 0 {name=p9 lab=VCMI}
C {devices/ipin.sym} -1400 -680 0 0 {name=p10 lab=VREFP}
C {devices/ipin.sym} -1400 -640 0 0 {name=p11 lab=VREFN}
C {devices/ipin.sym} -1400 -600 0 0 {name=p12 lab=PH1}
C {devices/ipin.sym} -1400 -560 0 0 {name=p13 lab=PH1B}
C {devices/ipin.sym} -1400 -520 0 0 {name=p14 lab=PH1E}
C {devices/ipin.sym} -1400 -480 0 0 {name=p15 lab=PH2}
C {devices/ipin.sym} -1400 -400 0 0 {name=p17 lab=DP}
C {devices/ipin.sym} -1400 -360 0 0 {name=p18 lab=DPB}
C {devices/ipin.sym} -1400 -320 0 0 {name=p19 lab=DN}
C {devices/ipin.sym} -1400 -280 0 0 {name=p20 lab=DNB}
T {int2_sc: bottom-plate sampling integrator, Cs2 = 0.25 pF, DAC capacitor Cd2 = 0.275 pF, Ci2 = 1 pF per side} -1400 -940 0 0 0.4 0.4 {}
N -1400 -800 -1300 -800 {lab=VDD}
C {devices/lab_pin.sym} -1300 -800 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -1400 -760 -1300 -760 {lab=VSS}
C {devices/lab_pin.sym} -1300 -760 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -1400 -720 -1300 -720 {lab=VCMI}
C {devices/lab_pin.sym} -1300 -720 0 1 {name=l3 sig_type=std_logic lab=VCMI}
N -1400 -680 -1300 -680 {lab=VREFP}
C {devices/lab_pin.sym} -1300 -680 0 1 {name=l4 sig_type=std_logic lab=VREFP}
N -1400 -640 -1300 -640 {lab=VREFN}
C {devices/lab_pin.sym} -1300 -640 0 1 {name=l5 sig_type=std_logic lab=VREFN}
N -1400 -600 -1300 -600 {lab=PH1}
C {devices/lab_pin.sym} -1300 -600 0 1 {name=l6 sig_type=std_logic lab=PH1}
N -1400 -560 -1300 -560 {lab=PH1B}
C {devices/lab_pin.sym} -1300 -560 0 1 {name=l7 sig_type=std_logic lab=PH1B}
N -1400 -520 -1300 -520 {lab=PH1E}
C {devices/lab_pin.sym} -1300 -520 0 1 {name=l8 sig_type=std_logic lab=PH1E}
N -1400 -480 -1300 -480 {lab=PH2}
C {devices/lab_pin.sym} -1300 -480 0 1 {name=l9 sig_type=std_logic lab=PH2}
N -1400 -400 -1300 -400 {lab=DP}
C {devices/lab_pin.sym} -1300 -400 0 1 {name=l10 sig_type=std_logic lab=DP}
N -1400 -360 -1300 -360 {lab=DPB}
C {devices/lab_pin.sym} -1300 -360 0 1 {name=l11 sig_type=std_logic lab=DPB}
N -1400 -320 -1300 -320 {lab=DN}
C {devices/lab_pin.sym} -1300 -320 0 1 {name=l12 sig_type=std_logic lab=DN}
N -1400 -280 -1300 -280 {lab=DNB}
C {devices/lab_pin.sym} -1300 -280 0 1 {name=l13 sig_type=std_logic lab=DNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -340 0 0 {name=MNINP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1020 -340 0 0 {name=l14 sig_type=std_logic lab=PH1}
N -980 -340 -920 -340 {lab=VSS}
C {devices/lab_pin.sym} -920 -340 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -760 -340 2 1 {name=MPINP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -780 -340 0 0 {name=l16 sig_type=std_logic lab=PH1B}
N -740 -340 -680 -340 {lab=VDD}
C {devices/lab_pin.sym} -680 -340 0 1 {name=l17 sig_type=std_logic lab=VDD}
N -980 -370 -980 -420 {lab=TP}
N -980 -310 -980 -280 {lab=VINP}
N -740 -370 -740 -420 {lab=TP}
N -740 -310 -740 -280 {lab=VINP}
N -980 -280 -740 -280 {lab=VINP}
N -860 -280 -860 -220 {lab=VINP}
N -860 -220 -1100 -220 {lab=VINP}
T {MNINP: input gate as in int1, W = 1: the 0.25 pF Cs2 settles faster than int1's 1 pF} -1040 -190 0 0 0.2 0.2 {}
T {MPINP: PMOS half, W = 2 at the lvt minimum L of 0.35 um} -1040 -170 0 0 0.2 0.2 {}
N -980 -420 400 -420 {lab=TP}
C {devices/lab_pin.sym} 300 -420 0 1 {name=l18 sig_type=std_logic lab=TP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 -700 0 0 {name=MNDPP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -700 0 0 {name=l19 sig_type=std_logic lab=DP}
N -540 -700 -480 -700 {lab=VSS}
C {devices/lab_pin.sym} -480 -700 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 -700 2 1 {name=MPDPP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -340 -700 0 0 {name=l21 sig_type=std_logic lab=DPB}
N -300 -700 -240 -700 {lab=VDD}
C {devices/lab_pin.sym} -240 -700 0 1 {name=l22 sig_type=std_logic lab=VDD}
N -540 -730 -540 -780 {lab=TDP}
N -540 -670 -540 -640 {lab=VREFP}
N -300 -730 -300 -780 {lab=TDP}
N -300 -670 -300 -640 {lab=VREFP}
N -540 -640 -300 -640 {lab=VREFP}
N -420 -640 -420 -590 {lab=VREFP}
C {devices/lab_pin.sym} -420 -590 0 1 {name=l23 sig_type=std_logic lab=VREFP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 -700 0 0 {name=MNDNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -140 -700 0 0 {name=l24 sig_type=std_logic lab=DN}
N -100 -700 -40 -700 {lab=VSS}
C {devices/lab_pin.sym} -40 -700 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -700 2 1 {name=MPDNP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 -700 0 0 {name=l26 sig_type=std_logic lab=DNB}
N 140 -700 200 -700 {lab=VDD}
C {devices/lab_pin.sym} 200 -700 0 1 {name=l27 sig_type=std_logic lab=VDD}
N -100 -730 -100 -780 {lab=TDP}
N -100 -670 -100 -640 {lab=VREFN}
N 140 -730 140 -780 {lab=TDP}
N 140 -670 140 -640 {lab=VREFN}
N -100 -640 140 -640 {lab=VREFN}
N 20 -640 20 -590 {lab=VREFN}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l28 sig_type=std_logic lab=VREFN}
T {MNDPP: DAC gate for Y = 1, W = 1: 4.2 kOhm at VREFP at ss_cold, 1.2 ns on the 0.275 pF Cd2} -600 -560 0 0 0.2 0.2 {}
T {MPDPP: PMOS half, W = 2 at the lvt minimum L of 0.35 um} -600 -540 0 0 0.2 0.2 {}
T {MNDNP, MPDNP: DAC gate for Y = 0, sized as MNDPP and MPDPP} -600 -515 0 0 0.2 0.2 {}
N -540 -780 520 -780 {lab=TDP}
C {devices/lab_pin.sym} 300 -780 0 1 {name=l29 sig_type=std_logic lab=TDP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -360 0 0 {name=CSP1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 400 -390 400 -420 {lab=TP}
N 400 -330 400 -300 {lab=BP}
T {CSP1: Cs2, one 250 fF unit} 180 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -360 0 0 {name=CDP1 model=cap_mim_m3_1 W=11.55 L=11.55 MF=1 spiceprefix=X}
N 520 -390 520 -780 {lab=TDP}
N 520 -330 520 -300 {lab=BP}
T {CDP1: Cd2, int2's DAC, 11.55 um square:} 540 -490 0 0 0.2 0.2 {}
T {1.10 Cs2 for 1 dB of loop SQNR} 540 -470 0 0 0.2 0.2 {}
N 400 -300 900 -300 {lab=BP}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l30 sig_type=std_logic lab=BP}
C {sky130_fd_pr/nfet_01v8.sym} 600 -220 0 0 {name=MNEP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -250 620 -300 {lab=BP}
N 620 -220 680 -220 {lab=VSS}
C {devices/lab_pin.sym} 680 -220 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -220 0 0 {name=l32 sig_type=std_logic lab=PH1E}
N 620 -190 620 -130 {lab=VCMI}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l33 sig_type=std_logic lab=VCMI}
T {MNEP: bottom plate to VCMI, opens first, W = 2: 0.9 kOhm at 0.45 V at ss_cold, 0.5 ns on Cs2 + Cd2} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -220 0 0 {name=MNSP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 900 -250 900 -300 {lab=BP}
N 900 -220 960 -220 {lab=VSS}
C {devices/lab_pin.sym} 960 -220 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -220 0 0 {name=l35 sig_type=std_logic lab=PH2}
T {MNSP: bottom plate to the summing node, W = 2: 0.9 kOhm at 0.45 V at ss_cold, in series with the top-plate gates} 920 -120 0 0 0.2 0.2 {}
N 900 -190 900 -140 {lab=SUMP}
N 900 -140 1700 -140 {lab=SUMP}
N 1040 -140 1040 -520 {lab=SUMP}
N 1040 -520 1610 -520 {lab=SUMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -460 0 0 {name=CIP1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 1160 -490 1160 -520 {lab=SUMP}
N 1160 -430 1160 -400 {lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1310 -460 0 0 {name=CIP2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 1310 -490 1310 -520 {lab=SUMP}
N 1310 -430 1310 -400 {lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -460 0 0 {name=CIP3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 1460 -490 1460 -520 {lab=SUMP}
N 1460 -430 1460 -400 {lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1610 -460 0 0 {name=CIP4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 1610 -490 1610 -520 {lab=SUMP}
N 1610 -430 1610 -400 {lab=OUTP}
N 1160 -400 1700 -400 {lab=OUTP}
T {CIP1 to CIP4: Ci2, 4 units of 250 fF} 1060 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 660 0 0 {name=MNINN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1020 660 0 0 {name=l36 sig_type=std_logic lab=PH1}
N -980 660 -920 660 {lab=VSS}
C {devices/lab_pin.sym} -920 660 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -760 660 2 1 {name=MPINN L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -780 660 0 0 {name=l38 sig_type=std_logic lab=PH1B}
N -740 660 -680 660 {lab=VDD}
C {devices/lab_pin.sym} -680 660 0 1 {name=l39 sig_type=std_logic lab=VDD}
N -980 630 -980 580 {lab=TN}
N -980 690 -980 720 {lab=VINN}
N -740 630 -740 580 {lab=TN}
N -740 690 -740 720 {lab=VINN}
N -980 720 -740 720 {lab=VINN}
N -860 720 -860 780 {lab=VINN}
N -860 780 -1100 780 {lab=VINN}
T {MNINN: input gate as in int1, W = 1: the 0.25 pF Cs2 settles faster than int1's 1 pF} -1040 810 0 0 0.2 0.2 {}
T {MPINN: PMOS half, W = 2 at the lvt minimum L of 0.35 um} -1040 830 0 0 0.2 0.2 {}
N -980 580 400 580 {lab=TN}
C {devices/lab_pin.sym} 300 580 0 1 {name=l40 sig_type=std_logic lab=TN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 300 0 0 {name=MNDPN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 300 0 0 {name=l41 sig_type=std_logic lab=DP}
N -540 300 -480 300 {lab=VSS}
C {devices/lab_pin.sym} -480 300 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 300 2 1 {name=MPDPN L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -340 300 0 0 {name=l43 sig_type=std_logic lab=DPB}
N -300 300 -240 300 {lab=VDD}
C {devices/lab_pin.sym} -240 300 0 1 {name=l44 sig_type=std_logic lab=VDD}
N -540 270 -540 220 {lab=TDN}
N -540 330 -540 360 {lab=VREFN}
N -300 270 -300 220 {lab=TDN}
N -300 330 -300 360 {lab=VREFN}
N -540 360 -300 360 {lab=VREFN}
N -420 360 -420 410 {lab=VREFN}
C {devices/lab_pin.sym} -420 410 0 1 {name=l45 sig_type=std_logic lab=VREFN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 300 0 0 {name=MNDNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -140 300 0 0 {name=l46 sig_type=std_logic lab=DN}
N -100 300 -40 300 {lab=VSS}
C {devices/lab_pin.sym} -40 300 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 300 2 1 {name=MPDNN L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 300 0 0 {name=l48 sig_type=std_logic lab=DNB}
N 140 300 200 300 {lab=VDD}
C {devices/lab_pin.sym} 200 300 0 1 {name=l49 sig_type=std_logic lab=VDD}
N -100 270 -100 220 {lab=TDN}
N -100 330 -100 360 {lab=VREFP}
N 140 270 140 220 {lab=TDN}
N 140 330 140 360 {lab=VREFP}
N -100 360 140 360 {lab=VREFP}
N 20 360 20 410 {lab=VREFP}
C {devices/lab_pin.sym} 20 410 0 1 {name=l50 sig_type=std_logic lab=VREFP}
T {MNDPN: DAC gate for Y = 1, W = 1: 4.2 kOhm at VREFP at ss_cold, 1.2 ns on the 0.275 pF Cd2} -600 440 0 0 0.2 0.2 {}
T {MPDPN: PMOS half, W = 2 at the lvt minimum L of 0.35 um} -600 460 0 0 0.2 0.2 {}
T {MNDNN, MPDNN: DAC gate for Y = 0, sized as MNDPN and MPDPN} -600 485 0 0 0.2 0.2 {}
N -540 220 520 220 {lab=TDN}
C {devices/lab_pin.sym} 300 220 0 1 {name=l51 sig_type=std_logic lab=TDN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 640 0 0 {name=CSN1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 400 610 400 580 {lab=TN}
N 400 670 400 700 {lab=BN}
T {CSN1: Cs2, one 250 fF unit} 180 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 640 0 0 {name=CDN1 model=cap_mim_m3_1 W=11.55 L=11.55 MF=1 spiceprefix=X}
N 520 610 520 220 {lab=TDN}
N 520 670 520 700 {lab=BN}
T {CDN1: Cd2, int2's DAC, 11.55 um square:} 540 510 0 0 0.2 0.2 {}
T {1.10 Cs2 for 1 dB of loop SQNR} 540 530 0 0 0.2 0.2 {}
N 400 700 900 700 {lab=BN}
C {devices/lab_pin.sym} 480 700 0 1 {name=l52 sig_type=std_logic lab=BN}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=MNEN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 750 620 700 {lab=BN}
N 620 780 680 780 {lab=VSS}
C {devices/lab_pin.sym} 680 780 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 780 0 0 {name=l54 sig_type=std_logic lab=PH1E}
N 620 810 620 870 {lab=VCMI}
C {devices/lab_pin.sym} 620 870 0 1 {name=l55 sig_type=std_logic lab=VCMI}
T {MNEN: bottom plate to VCMI, opens first, W = 2: 0.9 kOhm at 0.45 V at ss_cold, 0.5 ns on Cs2 + Cd2} 560 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 780 0 0 {name=MNSN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 900 750 900 700 {lab=BN}
N 900 780 960 780 {lab=VSS}
C {devices/lab_pin.sym} 960 780 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 780 0 0 {name=l57 sig_type=std_logic lab=PH2}
T {MNSN: bottom plate to the summing node, W = 2: 0.9 kOhm at 0.45 V at ss_cold, in series with the top-plate gates} 920 880 0 0 0.2 0.2 {}
N 900 810 900 860 {lab=SUMN}
N 900 860 1700 860 {lab=SUMN}
N 1040 860 1040 480 {lab=SUMN}
N 1040 480 1610 480 {lab=SUMN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 540 0 0 {name=CIN1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 1160 510 1160 480 {lab=SUMN}
N 1160 570 1160 600 {lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1310 540 0 0 {name=CIN2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 1310 510 1310 480 {lab=SUMN}
N 1310 570 1310 600 {lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 540 0 0 {name=CIN3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 1460 510 1460 480 {lab=SUMN}
N 1460 570 1460 600 {lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1610 540 0 0 {name=CIN4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 1610 510 1610 480 {lab=SUMN}
N 1610 570 1610 600 {lab=OUTN}
N 1160 600 1700 600 {lab=OUTN}
T {CIN1 to CIN4: Ci2, 4 units of 250 fF} 1060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -640 80 0 0 {name=MNJSP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -660 80 0 0 {name=l58 sig_type=std_logic lab=DP}
N -620 80 -560 80 {lab=VSS}
C {devices/lab_pin.sym} -560 80 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 80 2 1 {name=MPJSP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -420 80 0 0 {name=l60 sig_type=std_logic lab=DPB}
N -380 80 -320 80 {lab=VDD}
C {devices/lab_pin.sym} -320 80 0 1 {name=l61 sig_type=std_logic lab=VDD}
N -620 50 -620 20 {lab=TP}
N -620 110 -620 140 {lab=TN}
N -380 50 -380 20 {lab=TP}
N -380 110 -380 140 {lab=TN}
N -620 140 -380 140 {lab=TN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -160 80 0 0 {name=MNJSN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 80 0 0 {name=l62 sig_type=std_logic lab=DN}
N -140 80 -80 80 {lab=VSS}
C {devices/lab_pin.sym} -80 80 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 80 2 1 {name=MPJSN L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 80 0 0 {name=l64 sig_type=std_logic lab=DNB}
N 100 80 160 80 {lab=VDD}
C {devices/lab_pin.sym} 160 80 0 1 {name=l65 sig_type=std_logic lab=VDD}
N -140 50 -140 20 {lab=TP}
N -140 110 -140 140 {lab=TN}
N 100 50 100 20 {lab=TP}
N 100 110 100 140 {lab=TN}
N -140 140 100 140 {lab=TN}
N -700 20 120 20 {lab=TP}
C {devices/lab_pin.sym} -700 20 0 0 {name=l66 sig_type=std_logic lab=TP}
N -700 140 -620 140 {lab=TN}
N -380 140 -140 140 {lab=TN}
C {devices/lab_pin.sym} -700 140 0 0 {name=l67 sig_type=std_logic lab=TN}
T {MNJSP, MPJSP, MNJSN, MPJSN: join the Cs2 top plates in PH2, through DP or DN, whichever is high;} -700 -40 0 0 0.2 0.2 {}
T {sized as the DAC gates, whose load they halve (the two Cs2 in series)} -700 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 80 0 0 {name=MNJD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 80 0 0 {name=l68 sig_type=std_logic lab=PH1}
N 320 80 380 80 {lab=VSS}
C {devices/lab_pin.sym} 380 80 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 80 2 1 {name=MPJD L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 80 0 0 {name=l70 sig_type=std_logic lab=PH1B}
N 560 80 620 80 {lab=VDD}
C {devices/lab_pin.sym} 620 80 0 1 {name=l71 sig_type=std_logic lab=VDD}
N 320 50 320 20 {lab=TDP}
N 320 110 320 140 {lab=TDN}
N 560 50 560 20 {lab=TDP}
N 560 110 560 140 {lab=TDN}
N 320 140 560 140 {lab=TDN}
N 320 20 620 20 {lab=TDP}
C {devices/lab_pin.sym} 620 20 0 1 {name=l72 sig_type=std_logic lab=TDP}
N 440 140 440 220 {lab=TDN}
T {MNJD, MPJD: join the Cd2 top plates in PH1, which} 140 -110 0 0 0.2 0.2 {}
T {leaves them at VCM, sized as the input gate} 140 -90 0 0 0.2 0.2 {}
