v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamp feedback} 0 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -140 0 0 {name=p1 lab=VSS}
N 0 -140 0 -100 {lab=VSS}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 160 -140 0 0 {name=p2 lab=SUMP}
N 160 -140 160 -100 {lab=SUMP}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l2 sig_type=std_logic lab=SUMP}
C {devices/iopin.sym} 320 -140 0 0 {name=p3 lab=SUMN}
N 320 -140 320 -100 {lab=SUMN}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l3 sig_type=std_logic lab=SUMN}
C {devices/iopin.sym} 480 -140 0 0 {name=p4 lab=OUTP}
N 480 -140 480 -100 {lab=OUTP}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l4 sig_type=std_logic lab=OUTP}
C {devices/iopin.sym} 640 -140 0 0 {name=p5 lab=OUTN}
N 640 -140 640 -100 {lab=OUTN}
C {devices/lab_pin.sym} 640 -100 0 0 {name=l5 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 100 0 0 {name=R1P
L=127.11
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 130 0 0 {name=l101 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 100 70 0 0 {name=l102 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 80 100 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {R1 = 5.62 / Gm, same width as RS} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 100 0 0 {name=R1N
L=127.11
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 130 0 0 {name=l104 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 520 70 0 0 {name=l105 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 500 100 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {R1 = 5.62 / Gm, same width as RS} 460 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 100 0 0 {name=C1P
model=cap_mim_m3_1
W=94.8
L=94.8
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 940 70 0 0 {name=l107 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 940 130 0 0 {name=l108 sig_type=std_logic lab=OUTN}
T {C1, pole near 300 kHz} 880 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 100 0 0 {name=C1N
model=cap_mim_m3_1
W=94.8
L=94.8
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1360 70 0 0 {name=l109 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 1360 130 0 0 {name=l110 sig_type=std_logic lab=OUTP}
T {C1, pole near 300 kHz} 1300 150 0 0 0.2 0.2 {}
