v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
T {Damped supply decoupling} -300 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=R1 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VDC}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {damping, 4 in parallel near critical for the pad loop} 90 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 120 0 0 {name=R2 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 90 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 150 0 0 {name=l5 sig_type=std_logic lab=VDC}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {damping, 4 in parallel near critical for the pad loop} 90 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 240 0 0 {name=R3 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 210 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 270 0 0 {name=l8 sig_type=std_logic lab=VDC}
C {lab_pin.sym} -20 240 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {damping, 4 in parallel near critical for the pad loop} 90 270 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 360 0 0 {name=R4 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 330 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 390 0 0 {name=l11 sig_type=std_logic lab=VDC}
C {lab_pin.sym} -20 360 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {damping, 4 in parallel near critical for the pad loop} 90 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M1 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 20 510 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 90 510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M2 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l18 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 20 630 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 90 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M3 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 720 0 0 {name=l22 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 20 750 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 720 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 90 750 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=M4 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 840 0 0 {name=l26 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 20 870 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 840 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 90 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M5 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 960 0 0 {name=l30 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 20 990 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 960 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 90 990 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=M6 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1080 0 0 {name=l34 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 20 1110 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1080 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 90 1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M7 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l38 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 20 1230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 90 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=M8 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1320 0 0 {name=l42 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 20 1350 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1320 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 90 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=M9 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1440 0 0 {name=l46 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 20 1470 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1440 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 90 1470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=M10 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1560 0 0 {name=l50 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 20 1590 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1560 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 90 1590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=M11 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1680 0 0 {name=l54 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 20 1710 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1680 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 90 1710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M12 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1800 0 0 {name=l58 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 20 1830 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 90 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=M13 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1920 0 0 {name=l62 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 20 1950 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1920 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 90 1950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2040 0 0 {name=M14 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2010 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2040 0 0 {name=l66 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 20 2070 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2040 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 90 2070 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=M15 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2160 0 0 {name=l70 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 20 2190 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2160 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 90 2190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2280 0 0 {name=M16 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2250 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2280 0 0 {name=l74 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 20 2310 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2280 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 90 2310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M17 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2400 0 0 {name=l78 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 20 2430 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2400 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 90 2430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M18 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l82 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 540 30 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 610 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 120 0 0 {name=M19 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 90 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 120 0 0 {name=l86 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 540 150 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 120 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 610 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=M20 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 240 0 0 {name=l90 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 540 270 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 240 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 610 270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 360 0 0 {name=M21 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 330 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 360 0 0 {name=l94 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 540 390 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 360 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 610 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=M22 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 480 0 0 {name=l98 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 540 510 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 480 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 610 510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M23 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 600 0 0 {name=l102 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 540 630 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 600 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 610 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 720 0 0 {name=M24 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 690 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 720 0 0 {name=l106 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 540 750 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 720 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {gate capacitance, 24 of 3.3 pF each} 610 750 0 0 0.25 0.25 {}
