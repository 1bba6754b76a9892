v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 120 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 160 0 0 {name=p5 lab=CMP}
C {opin.sym} -300 200 0 0 {name=p6 lab=Y}
C {opin.sym} -300 240 0 0 {name=p7 lab=YB}
T {StrongARM latch with NAND SR latch} -300 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=DI1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {input pair, L=0.3 for offset, small for kickback} 90 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 sig_type=std_logic lab=DI2}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 150 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 120 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input pair, matches M1} 90 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l9 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 240 0 0 {name=l10 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 270 0 0 {name=l11 sig_type=std_logic lab=DI1}
C {lab_pin.sym} 20 240 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {NMOS latch, minimum length for speed} 90 270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 360 0 0 {name=l14 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 390 0 0 {name=l15 sig_type=std_logic lab=DI2}
C {lab_pin.sym} 20 360 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {NMOS latch, matches M3} 90 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 480 0 0 {name=l18 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 450 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {PMOS latch, minimum length for speed} 90 510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 600 0 0 {name=l22 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 570 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {PMOS latch, matches M5} 90 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 720 0 0 {name=l26 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 20 750 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 720 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {tail switch, 1 mV in 20 ns at ss_cold} 90 750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 840 0 0 {name=l30 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 20 810 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 840 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {reset, minimum width for low load} 90 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 960 0 0 {name=l34 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 20 930 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 960 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {reset, matches M8} 90 990 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1110 0 0 {name=l37 sig_type=std_logic lab=DI1}
C {lab_pin.sym} -20 1080 0 0 {name=l38 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 20 1050 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1080 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {reset of inner node, clears memory} 90 1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l41 sig_type=std_logic lab=DI2}
C {lab_pin.sym} -20 1200 0 0 {name=l42 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 20 1170 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {reset of inner node, matches M10} 90 1230 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_1.sym} 0 1320 0 0 {name=xbufn VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1320 0 0 {name=l45 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 40 1320 0 0 {name=l46 sig_type=std_logic lab=SETB}
T {isolates OUTN from the state-dependent latch load} 90 1350 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_1.sym} 0 1440 0 0 {name=xbufp VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1440 0 0 {name=l47 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 40 1440 0 0 {name=l48 sig_type=std_logic lab=RSTB}
T {isolates OUTP, matches xbufn} 90 1470 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 0 1560 0 0 {name=xset VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1540 0 0 {name=l49 sig_type=std_logic lab=SETB}
C {lab_pin.sym} -60 1580 0 0 {name=l50 sig_type=std_logic lab=YB}
C {lab_pin.sym} 60 1560 0 0 {name=l51 sig_type=std_logic lab=Y}
T {SR latch, Y set by OUTN low} 90 1590 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 0 1680 0 0 {name=xrst VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1660 0 0 {name=l52 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} -60 1700 0 0 {name=l53 sig_type=std_logic lab=Y}
C {lab_pin.sym} 60 1680 0 0 {name=l54 sig_type=std_logic lab=YB}
T {SR latch, reset by OUTP low} 90 1710 0 0 0.25 0.25 {}
C {capa.sym} 0 1800 0 0 {name=cw_y m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1770 0 0 {name=l55 sig_type=std_logic lab=Y}
C {lab_pin.sym} 0 1830 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {wire-load estimate, Y to clkgen and outdrv} 90 1830 0 0 0.25 0.25 {}
