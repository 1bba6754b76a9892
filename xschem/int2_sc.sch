v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1400 -800 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1400 -760 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -1100 -220 0 0 {name=p3 lab=VINP}
C {devices/ipin.sym} -1100 580 0 0 {name=p4 lab=VINN}
C {devices/iopin.sym} 1700 -140 0 1 {name=p5 lab=SUMP}
C {devices/iopin.sym} 1700 660 0 1 {name=p6 lab=SUMN}
C {devices/ipin.sym} 1700 -400 0 1 {name=p7 lab=OUTP}
C {devices/ipin.sym} 1700 400 0 1 {name=p8 lab=OUTN}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -360 0 0 {name=CSP1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -460 0 0 {name=CIP1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1310 -460 0 0 {name=CIP2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -460 0 0 {name=CIP3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1610 -460 0 0 {name=CIP4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -340 0 0 {name=MNINP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -760 -340 2 1 {name=MPINP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 -340 0 0 {name=MNDPP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 -340 2 1 {name=MPDPP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 -340 0 0 {name=MNDNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -340 2 1 {name=MPDNP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -220 0 0 {name=MNEP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 -220 0 0 {name=MNSP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 440 0 0 {name=CSN1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 340 0 0 {name=CIN1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1310 340 0 0 {name=CIN2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 340 0 0 {name=CIN3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1610 340 0 0 {name=CIN4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 460 0 0 {name=MNINN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -760 460 2 1 {name=MPINN L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 460 0 0 {name=MNDPN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 460 2 1 {name=MPDPN L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 460 0 0 {name=MNDNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 460 2 1 {name=MPDNN L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 580 0 0 {name=MNEN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 580 0 0 {name=MNSN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {int2_sc: bottom-plate sampling integrator, Cs2 = 0.25 pF, Ci2 = 1 pF per side} -1400 -900 0 0 0.4 0.4 {}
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
C {devices/lab_pin.sym} -1300 -400 0 1 {name=l11 sig_type=std_logic lab=DP}
N -1400 -360 -1300 -360 {lab=DPB}
C {devices/lab_pin.sym} -1300 -360 0 1 {name=l12 sig_type=std_logic lab=DPB}
N -1400 -320 -1300 -320 {lab=DN}
C {devices/lab_pin.sym} -1300 -320 0 1 {name=l13 sig_type=std_logic lab=DN}
N -1400 -280 -1300 -280 {lab=DNB}
C {devices/lab_pin.sym} -1300 -280 0 1 {name=l14 sig_type=std_logic lab=DNB}
N -980 -370 -980 -420 {lab=TP}
N -740 -370 -740 -420 {lab=TP}
N -980 -310 -980 -280 {lab=VINP}
N -980 -280 -740 -280 {lab=VINP}
N -740 -280 -740 -310 {lab=VINP}
N -980 -340 -920 -340 {lab=VSS}
C {devices/lab_pin.sym} -920 -340 0 1 {name=l15 sig_type=std_logic lab=VSS}
N -740 -340 -680 -340 {lab=VDD}
C {devices/lab_pin.sym} -680 -340 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1020 -340 0 0 {name=l17 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} -780 -340 0 0 {name=l18 sig_type=std_logic lab=PH1B}
T {MNINP: input gate as in int1, 0.25 pF settles faster than its 1 pF} -1040 -190 0 0 0.2 0.2 {}
T {MPINP: PMOS half, W = 2 at the lvt minimum L of 0.35 um} -1040 -170 0 0 0.2 0.2 {}
N -860 -280 -860 -220 {lab=VINP}
N -860 -220 -1100 -220 {lab=VINP}
N -540 -370 -540 -420 {lab=TP}
N -300 -370 -300 -420 {lab=TP}
N -540 -310 -540 -280 {lab=VREFP}
N -540 -280 -300 -280 {lab=VREFP}
N -300 -280 -300 -310 {lab=VREFP}
N -540 -340 -480 -340 {lab=VSS}
C {devices/lab_pin.sym} -480 -340 0 1 {name=l19 sig_type=std_logic lab=VSS}
N -300 -340 -240 -340 {lab=VDD}
C {devices/lab_pin.sym} -240 -340 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 -340 0 0 {name=l21 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -340 -340 0 0 {name=l22 sig_type=std_logic lab=DPB}
T {MNDPP: DAC gate for Y = 1, W = 1: 4.2 kOhm at VREFP at ss_cold, 1.1 ns on the 0.25 pF Cs2} -600 -145 0 0 0.2 0.2 {}
T {MPDPP: PMOS half, W = 2 at the lvt minimum L of 0.35 um} -600 -125 0 0 0.2 0.2 {}
N -420 -280 -420 -230 {lab=VREFP}
C {devices/lab_pin.sym} -420 -230 0 1 {name=l23 sig_type=std_logic lab=VREFP}
N -100 -370 -100 -420 {lab=TP}
N 140 -370 140 -420 {lab=TP}
N -100 -310 -100 -280 {lab=VREFN}
N -100 -280 140 -280 {lab=VREFN}
N 140 -280 140 -310 {lab=VREFN}
N -100 -340 -40 -340 {lab=VSS}
C {devices/lab_pin.sym} -40 -340 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 140 -340 200 -340 {lab=VDD}
C {devices/lab_pin.sym} 200 -340 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -140 -340 0 0 {name=l26 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 100 -340 0 0 {name=l27 sig_type=std_logic lab=DNB}
T {MNDNP: DAC gate for Y = 0, W = 1: 4.2 kOhm at VREFP at ss_cold, 1.1 ns on the 0.25 pF Cs2} -160 -100 0 0 0.2 0.2 {}
T {MPDNP: PMOS half, W = 2 at the lvt minimum L of 0.35 um} -160 -80 0 0 0.2 0.2 {}
N 20 -280 20 -230 {lab=VREFN}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l28 sig_type=std_logic lab=VREFN}
N -980 -420 400 -420 {lab=TP}
C {devices/lab_pin.sym} 300 -420 0 1 {name=l29 sig_type=std_logic lab=TP}
N 400 -390 400 -420 {lab=TP}
N 400 -330 400 -300 {lab=BP}
T {CSP1: Cs2, one 250 fF unit} 330 -470 0 0 0.2 0.2 {}
N 400 -300 900 -300 {lab=BP}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l30 sig_type=std_logic lab=BP}
N 620 -250 620 -300 {lab=BP}
N 620 -220 680 -220 {lab=VSS}
C {devices/lab_pin.sym} 680 -220 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -220 0 0 {name=l32 sig_type=std_logic lab=PH1E}
T {MNEP: bottom plate to VCMI, opens first, W = 2: 0.9 kOhm at 0.45 V at ss_cold} 560 -70 0 0 0.2 0.2 {}
N 620 -190 620 -130 {lab=VCMI}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l33 sig_type=std_logic lab=VCMI}
N 900 -250 900 -300 {lab=BP}
N 900 -220 960 -220 {lab=VSS}
C {devices/lab_pin.sym} 960 -220 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -220 0 0 {name=l35 sig_type=std_logic lab=PH2}
T {MNSP: bottom plate to the summing node, W = 2: 0.9 kOhm at 0.45 V at ss_cold, in series with the input gate} 920 -120 0 0 0.2 0.2 {}
N 900 -190 900 -140 {lab=SUMP}
N 900 -140 1700 -140 {lab=SUMP}
N 1040 -140 1040 -520 {lab=SUMP}
N 1040 -520 1610 -520 {lab=SUMP}
N 1160 -490 1160 -520 {lab=SUMP}
N 1160 -430 1160 -400 {lab=OUTP}
N 1310 -490 1310 -520 {lab=SUMP}
N 1310 -430 1310 -400 {lab=OUTP}
N 1460 -490 1460 -520 {lab=SUMP}
N 1460 -430 1460 -400 {lab=OUTP}
N 1610 -490 1610 -520 {lab=SUMP}
N 1610 -430 1610 -400 {lab=OUTP}
N 1160 -400 1700 -400 {lab=OUTP}
T {CIP1 to CIP4: Ci2, 4 units of 250 fF} 1060 -570 0 0 0.2 0.2 {}
N -980 430 -980 380 {lab=TN}
N -740 430 -740 380 {lab=TN}
N -980 490 -980 520 {lab=VINN}
N -980 520 -740 520 {lab=VINN}
N -740 520 -740 490 {lab=VINN}
N -980 460 -920 460 {lab=VSS}
C {devices/lab_pin.sym} -920 460 0 1 {name=l36 sig_type=std_logic lab=VSS}
N -740 460 -680 460 {lab=VDD}
C {devices/lab_pin.sym} -680 460 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1020 460 0 0 {name=l38 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} -780 460 0 0 {name=l39 sig_type=std_logic lab=PH1B}
T {MNINN: input gate as in int1, 0.25 pF settles faster than its 1 pF} -1040 610 0 0 0.2 0.2 {}
T {MPINN: PMOS half, W = 2 at the lvt minimum L of 0.35 um} -1040 630 0 0 0.2 0.2 {}
N -860 520 -860 580 {lab=VINN}
N -860 580 -1100 580 {lab=VINN}
N -540 430 -540 380 {lab=TN}
N -300 430 -300 380 {lab=TN}
N -540 490 -540 520 {lab=VREFN}
N -540 520 -300 520 {lab=VREFN}
N -300 520 -300 490 {lab=VREFN}
N -540 460 -480 460 {lab=VSS}
C {devices/lab_pin.sym} -480 460 0 1 {name=l40 sig_type=std_logic lab=VSS}
N -300 460 -240 460 {lab=VDD}
C {devices/lab_pin.sym} -240 460 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 460 0 0 {name=l42 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -340 460 0 0 {name=l43 sig_type=std_logic lab=DPB}
T {MNDPN: DAC gate for Y = 1, W = 1: 4.2 kOhm at VREFP at ss_cold, 1.1 ns on the 0.25 pF Cs2} -600 655 0 0 0.2 0.2 {}
T {MPDPN: PMOS half, W = 2 at the lvt minimum L of 0.35 um} -600 675 0 0 0.2 0.2 {}
N -420 520 -420 570 {lab=VREFN}
C {devices/lab_pin.sym} -420 570 0 1 {name=l44 sig_type=std_logic lab=VREFN}
N -100 430 -100 380 {lab=TN}
N 140 430 140 380 {lab=TN}
N -100 490 -100 520 {lab=VREFP}
N -100 520 140 520 {lab=VREFP}
N 140 520 140 490 {lab=VREFP}
N -100 460 -40 460 {lab=VSS}
C {devices/lab_pin.sym} -40 460 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 140 460 200 460 {lab=VDD}
C {devices/lab_pin.sym} 200 460 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -140 460 0 0 {name=l47 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 100 460 0 0 {name=l48 sig_type=std_logic lab=DNB}
T {MNDNN: DAC gate for Y = 0, W = 1: 4.2 kOhm at VREFP at ss_cold, 1.1 ns on the 0.25 pF Cs2} -160 700 0 0 0.2 0.2 {}
T {MPDNN: PMOS half, W = 2 at the lvt minimum L of 0.35 um} -160 720 0 0 0.2 0.2 {}
N 20 520 20 570 {lab=VREFP}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=VREFP}
N -980 380 400 380 {lab=TN}
C {devices/lab_pin.sym} 300 380 0 1 {name=l50 sig_type=std_logic lab=TN}
N 400 410 400 380 {lab=TN}
N 400 470 400 500 {lab=BN}
T {CSN1: Cs2, one 250 fF unit} 330 330 0 0 0.2 0.2 {}
N 400 500 900 500 {lab=BN}
C {devices/lab_pin.sym} 480 500 0 1 {name=l51 sig_type=std_logic lab=BN}
N 620 550 620 500 {lab=BN}
N 620 580 680 580 {lab=VSS}
C {devices/lab_pin.sym} 680 580 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 580 0 0 {name=l53 sig_type=std_logic lab=PH1E}
T {MNEN: bottom plate to VCMI, opens first, W = 2: 0.9 kOhm at 0.45 V at ss_cold} 560 760 0 0 0.2 0.2 {}
N 620 610 620 670 {lab=VCMI}
C {devices/lab_pin.sym} 620 670 0 1 {name=l54 sig_type=std_logic lab=VCMI}
N 900 550 900 500 {lab=BN}
N 900 580 960 580 {lab=VSS}
C {devices/lab_pin.sym} 960 580 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 580 0 0 {name=l56 sig_type=std_logic lab=PH2}
T {MNSN: bottom plate to the summing node, W = 2: 0.9 kOhm at 0.45 V at ss_cold, in series with the input gate} 920 680 0 0 0.2 0.2 {}
N 900 610 900 660 {lab=SUMN}
N 900 660 1700 660 {lab=SUMN}
N 1040 660 1040 280 {lab=SUMN}
N 1040 280 1610 280 {lab=SUMN}
N 1160 310 1160 280 {lab=SUMN}
N 1160 370 1160 400 {lab=OUTN}
N 1310 310 1310 280 {lab=SUMN}
N 1310 370 1310 400 {lab=OUTN}
N 1460 310 1460 280 {lab=SUMN}
N 1460 370 1460 400 {lab=OUTN}
N 1610 310 1610 280 {lab=SUMN}
N 1610 370 1610 400 {lab=OUTN}
N 1160 400 1700 400 {lab=OUTN}
T {CIN1 to CIN4: Ci2, 4 units of 250 fF} 1060 230 0 0 0.2 0.2 {}
