v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 760 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 520 0 0 {name=p3 lab=INP}
C {ipin.sym} 0 600 0 0 {name=p4 lab=INN}
C {ipin.sym} 0 -80 0 0 {name=p5 lab=CMP}
C {opin.sym} 1420 520 0 0 {name=p6 lab=Y}
C {opin.sym} 1420 300 0 0 {name=p7 lab=YB}
T {Double-tail comparator: integrating input stage on a starved tail, latch stage with its own tail, NAND SR latch} 0 -280 0 0 0.4 0.4 {}
N 0 0 920 0 {}
N 0 760 920 760 {}
N 0 -80 120 -80 {}
N 80 -80 80 -140 {}
N 80 -140 120 -140 {}
C {sky130_stdcells/inv_1.sym} 160 -140 0 0 {name=xclkb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 200 -140 260 -140 {}
C {lab_pin.sym} 260 -140 0 1 {name=l35 sig_type=std_logic lab=CMPB}
C {sky130_stdcells/buf_1.sym} 160 -80 0 0 {name=xclkd VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 200 -80 260 -80 {}
C {lab_pin.sym} 260 -80 0 1 {name=l37 sig_type=std_logic lab=CMPD}
T {the input stage runs one gate later than the latch tail, so the latch is off before DI1 and DI2 reset} 320 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 100 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 100 0 0 {name=l13 sig_type=std_logic lab=CMPD}
C {lab_pin.sym} 200 100 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {inner-node resets, minimum width} 20 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 1 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 100 0 1 {name=l14 sig_type=std_logic lab=CMPD}
C {lab_pin.sym} 400 100 0 0 {name=l12 sig_type=std_logic lab=VDD}
N 200 70 200 0 {}
N 400 70 400 0 {}
N 200 130 200 490 {}
N 400 130 400 490 {}
C {lab_wire.sym} 200 250 3 0 {name=l15 sig_type=std_logic lab=DI1}
C {lab_wire.sym} 400 250 3 0 {name=l16 sig_type=std_logic lab=DI2}
C {sky130_fd_pr/nfet_01v8.sym} 180 520 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 520 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 0 520 160 520 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 1 {name=M2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 520 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 520 0 1 {name=l5 sig_type=std_logic lab=INN}
T {matches M1} 450 540 0 0 0.25 0.25 {}
N 200 550 200 570 {}
N 200 570 400 570 {}
N 400 550 400 570 {}
N 300 570 300 590 {}
C {lab_wire.sym} 260 570 0 1 {name=l8 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 280 620 0 0 {name=M7 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 620 0 0 {name=l9 sig_type=std_logic lab=CMPD}
C {lab_pin.sym} 300 620 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 300 650 300 760 {}
T {input pair in weak inversion under the starved tail: its current ratio, not the latch, sets which inner node falls first} 20 790 0 0 0.25 0.25 {}
T {starved tail, long and narrow: DI1 and DI2 fall over nanoseconds, so the imbalance grows to hundreds of mV} 20 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 90 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 90 0 0 {name=l18 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 700 90 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {latch tail, on while CMP is high} 720 20 0 0 0.25 0.25 {}
N 700 60 700 0 {}
N 700 120 700 140 {}
N 620 140 780 140 {}
N 620 140 620 170 {}
N 780 140 780 170 {}
C {lab_wire.sym} 760 140 0 1 {name=l19 sig_type=std_logic lab=LTOP}
C {sky130_fd_pr/pfet_01v8.sym} 640 200 0 1 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 200 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {latch PMOS} 480 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 200 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 200 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {matches M5} 800 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 320 0 1 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 320 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {latch NMOS} 630 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 320 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 320 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {matches M3} 790 380 0 0 0.25 0.25 {}
N 620 230 620 290 {}
N 780 230 780 290 {}
N 660 200 660 320 {}
N 740 200 740 320 {}
N 660 250 780 250 {}
N 620 270 740 270 {}
N 620 350 620 760 {}
N 780 350 780 760 {}
C {lab_wire.sym} 600 270 0 1 {name=l28 sig_type=std_logic lab=OUTP}
C {lab_wire.sym} 860 250 0 1 {name=l29 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 400 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 200 400 500 400 {}
N 540 370 540 270 {}
N 540 270 620 270 {}
N 540 430 540 760 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 400 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 400 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 400 460 840 460 {}
N 840 460 840 400 {}
N 840 400 860 400 {}
N 900 370 900 250 {}
N 900 250 780 250 {}
N 900 430 900 760 {}
T {release devices: hold OUTP and OUTN low until DI1 or DI2 falls} 520 850 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 1080 300 0 0 {name=xgaten VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand2_1.sym} 1080 520 0 0 {name=xgatep VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 900 280 1020 280 {}
N 740 320 740 500 {}
N 740 500 1020 500 {}
C {lab_pin.sym} 1020 320 0 0 {name=l41 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1020 540 0 0 {name=l39 sig_type=std_logic lab=CMP}
T {gates pass the latch to the SR latch only while CMP is high: the latch stage can flip while it resets} 960 590 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 1260 300 0 0 {name=xrst VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand2_1.sym} 1260 520 0 0 {name=xset VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 1140 300 1170 300 {}
N 1170 300 1170 280 {}
N 1170 280 1200 280 {}
N 1140 520 1170 520 {}
N 1170 520 1170 500 {}
N 1170 500 1200 500 {}
C {lab_wire.sym} 1160 300 0 1 {name=l43 sig_type=std_logic lab=RSTB}
C {lab_wire.sym} 1160 520 0 1 {name=l42 sig_type=std_logic lab=SETB}
N 1320 300 1420 300 {}
N 1320 520 1420 520 {}
N 1340 300 1340 400 {}
N 1340 400 1190 400 {}
N 1190 400 1190 540 {}
N 1190 540 1200 540 {}
N 1360 520 1360 440 {}
N 1360 440 1180 440 {}
N 1180 440 1180 320 {}
N 1180 320 1200 320 {}
T {SR latch, Y set when OUTP rises} 1200 220 0 0 0.25 0.25 {}
