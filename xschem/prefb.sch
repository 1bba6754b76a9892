v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 420 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=SUMP}
C {devices/iopin.sym} -300 100 0 0 {name=p3 lab=SUMN}
C {devices/iopin.sym} 680 220 0 1 {name=p4 lab=OUTP}
C {devices/iopin.sym} 680 -140 0 1 {name=p5 lab=OUTN}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -200 0 0 {name=R1P L=80.56 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 160 0 0 {name=R1N L=80.56 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -200 0 0 {name=C1P model=cap_mim_m3_1 W=118 L=118 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 160 0 0 {name=C1N model=cap_mim_m3_1 W=118 L=118 MF=1 spiceprefix=X}
T {Preamp feedback} -300 -440 0 0 0.4 0.4 {}
T {R1 || C1 from each summing node of A1 to the opposite output} -300 -380 0 0 0.25 0.25 {}
N -300 -260 320 -260 {lab=SUMP}
N 0 -230 0 -260 {lab=SUMP}
N 320 -230 320 -260 {lab=SUMP}
N 0 -170 0 -140 {lab=OUTN}
N 0 -140 680 -140 {lab=OUTN}
N 320 -170 320 -140 {lab=OUTN}
N -20 -200 -60 -200 {lab=VSS}
T {R1 = 5.62 / Gm, same width as Rs} 20 -120 0 0 0.25 0.25 {}
T {C1, pole near 300 kHz} 340 -120 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l1 sig_type=std_logic lab=VSS}
N -300 100 320 100 {lab=SUMN}
N 0 130 0 100 {lab=SUMN}
N 320 130 320 100 {lab=SUMN}
N 0 190 0 220 {lab=OUTP}
N 0 220 680 220 {lab=OUTP}
N 320 190 320 220 {lab=OUTP}
N -20 160 -60 160 {lab=VSS}
T {R1 = 5.62 / Gm, same width as Rs} 20 240 0 0 0.25 0.25 {}
T {C1, pole near 300 kHz} 340 240 0 0 0.25 0.25 {}
N -60 160 -60 420 {lab=VSS}
N -60 420 -300 420 {lab=VSS}
