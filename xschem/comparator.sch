v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -420 160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -420 900 0 0 {name=p2 lab=VSS}
C {ipin.sym} -420 640 0 0 {name=p3 lab=INP}
C {ipin.sym} -420 720 0 0 {name=p4 lab=INN}
C {ipin.sym} -420 800 0 0 {name=p5 lab=CMP}
C {opin.sym} 1500 420 0 0 {name=p6 lab=Y}
C {opin.sym} 1500 560 0 0 {name=p7 lab=YB}
T {Double-tail comparator: integrating input stage on a starved tail, latch stage with its own tail, NAND SR latch} -420 60 0 0 0.4 0.4 {}
N -420 160 -300 160 {}
N -300 160 -300 240 {}
N -300 240 1100 240 {}
N -420 900 -300 900 {}
N -300 900 -300 840 {}
N -300 840 1100 840 {}
C {lab_pin.sym} -300 240 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 840 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 640 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 640 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {input pair in weak inversion under the starved tail: its current ratio, not the latch, sets which inner node falls first} -400 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 640 0 1 {name=M2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 640 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {matches M1} 330 690 0 0 0.25 0.25 {}
N -420 640 80 640 {}
C {lab_pin.sym} 320 640 0 0 {name=l5 sig_type=std_logic lab=INN}
N -420 720 -360 720 {}
C {lab_pin.sym} -360 720 0 0 {name=l6 sig_type=std_logic lab=INN}
C {sky130_fd_pr/nfet_01v8.sym} 180 760 0 0 {name=M7 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 760 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {starved tail, long and narrow: DI1 and DI2 fall over nanoseconds, so the imbalance grows to hundreds of mV} 230 770 0 0 0.25 0.25 {}
N 120 670 120 700 {}
N 120 700 280 700 {}
N 280 700 280 670 {}
N 200 700 200 730 {}
C {lab_pin.sym} 200 700 0 0 {name=l8 sig_type=std_logic lab=TAIL}
N 200 790 200 840 {}
C {lab_pin.sym} 160 760 0 1 {name=l9 sig_type=std_logic lab=CMPD}
N -420 800 -360 800 {}
C {lab_pin.sym} -360 800 0 0 {name=l10 sig_type=std_logic lab=CMP}
C {sky130_fd_pr/pfet_01v8.sym} 100 330 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 330 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 330 0 1 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 330 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {inner-node resets, minimum width} -60 380 0 0 0.25 0.25 {}
N 120 300 120 240 {}
N 280 300 280 240 {}
C {lab_pin.sym} 80 330 0 1 {name=l13 sig_type=std_logic lab=CMPD}
C {lab_pin.sym} 320 330 0 0 {name=l14 sig_type=std_logic lab=CMPD}
N 120 360 120 610 {}
N 280 360 280 610 {}
C {lab_pin.sym} 120 480 0 1 {name=l15 sig_type=std_logic lab=DI1}
C {lab_pin.sym} 280 480 0 0 {name=l16 sig_type=std_logic lab=DI2}
C {sky130_fd_pr/pfet_01v8.sym} 680 290 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 290 0 0 {name=l17 sig_type=std_logic lab=VDD}
T {latch tail, on while CMP is high} 720 290 0 0 0.25 0.25 {}
N 700 260 700 240 {}
C {lab_pin.sym} 660 290 0 1 {name=l18 sig_type=std_logic lab=CMPB}
N 700 320 700 340 {}
N 700 340 560 340 {}
N 560 340 560 380 {}
N 700 340 840 340 {}
N 840 340 840 380 {}
C {lab_pin.sym} 700 340 0 0 {name=l19 sig_type=std_logic lab=LTOP}
C {sky130_fd_pr/pfet_01v8.sym} 540 410 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 410 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {latch PMOS} 460 370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 410 0 1 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 410 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {matches M5} 880 370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 560 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 560 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {latch NMOS} 460 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 560 0 1 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 560 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {matches M3} 880 600 0 0 0.25 0.25 {}
N 560 440 560 530 {}
N 840 440 840 530 {}
N 560 590 560 840 {}
N 840 590 840 840 {}
C {lab_pin.sym} 520 410 0 1 {name=l24 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 520 560 0 1 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 410 0 0 {name=l26 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 880 560 0 0 {name=l27 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 560 480 0 1 {name=l28 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 840 480 0 0 {name=l29 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 640 700 0 1 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 700 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 700 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 700 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {release devices: hold OUTP and OUTN low until DI1 or DI2 falls} 560 760 0 0 0.25 0.25 {}
N 620 670 620 480 {}
N 620 480 560 480 {}
N 780 670 780 480 {}
N 780 480 840 480 {}
N 620 730 620 840 {}
N 780 730 780 840 {}
C {lab_pin.sym} 660 700 0 0 {name=l32 sig_type=std_logic lab=DI1}
C {lab_pin.sym} 740 700 0 1 {name=l33 sig_type=std_logic lab=DI2}
C {sky130_stdcells/inv_1.sym} 520 120 0 0 {name=xclkb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 480 120 0 1 {name=l34 sig_type=std_logic lab=CMP}
N 560 120 620 120 {}
C {lab_pin.sym} 620 120 0 0 {name=l35 sig_type=std_logic lab=CMPB}
C {sky130_stdcells/buf_1.sym} 520 180 0 0 {name=xclkd VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 480 180 0 1 {name=l36 sig_type=std_logic lab=CMP}
N 560 180 620 180 {}
C {lab_pin.sym} 620 180 0 0 {name=l37 sig_type=std_logic lab=CMPD}
T {the input stage runs one gate later than the latch tail, so the latch is off before DI1 and DI2 reset} 660 150 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 1060 420 0 0 {name=xgatep VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand2_1.sym} 1060 560 0 0 {name=xgaten VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {gates pass the latch to the SR latch only while CMP is high: the latch stage can flip while it resets} 960 640 0 0 0.25 0.25 {}
C {lab_pin.sym} 1000 400 0 1 {name=l38 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1000 440 0 1 {name=l39 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1000 540 0 1 {name=l40 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1000 580 0 1 {name=l41 sig_type=std_logic lab=CMP}
C {sky130_stdcells/nand2_1.sym} 1260 420 0 0 {name=xset VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand2_1.sym} 1260 560 0 0 {name=xrst VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 1120 420 1160 420 {}
N 1160 420 1160 400 {}
N 1160 400 1200 400 {}
N 1120 560 1160 560 {}
N 1160 560 1160 540 {}
N 1160 540 1200 540 {}
C {lab_pin.sym} 1200 400 0 1 {name=l42 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1200 540 0 1 {name=l43 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1200 440 0 1 {name=l44 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1200 580 0 1 {name=l45 sig_type=std_logic lab=Y}
T {SR latch, Y set when OUTP rises} 1240 640 0 0 0.25 0.25 {}
N 1320 420 1500 420 {}
N 1320 560 1500 560 {}
C {lab_pin.sym} 1320 420 0 0 {name=l46 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1320 560 0 0 {name=l47 sig_type=std_logic lab=YB}
