v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {A1 two-stage opamp} 0 -160 0 0 0.5 0.5 {}
C {devices/iopin.sym} 40 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 800 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 260 300 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 260 360 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 1120 420 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} 1540 420 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} 260 450 0 0 {name=p7 lab=VCM}
C {devices/ipin.sym} 140 420 0 0 {name=p8 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 120 620 0 0 {name=MB0
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M1
W=80
L=4
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 300 0 1 {name=M2
W=80
L=4
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 580 0 0 {name=MT
W=32
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M3
W=32
L=4
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 100 0 1 {name=M4
W=32
L=4
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=M5
W=24
L=0.5
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 100 0 1 {name=M6
W=24
L=0.5
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 580 0 0 {name=M7
W=8
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 580 0 1 {name=M8
W=8
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 390 2 0 {name=RZP
L=22
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1440 390 2 0 {name=RZN
L=22
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 290 2 0 {name=CCP
model=cap_mim_m3_1
W=44
L=44
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 290 2 0 {name=CCN
model=cap_mim_m3_1
W=44
L=44
MF=1
spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 1680 300 0 0 {name=RSP
L=3.23
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1680 500 0 0 {name=RSN
L=3.23
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MPS
W=16
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=MNS
W=8
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1860 450 0 0 {name=MTS1
W=1
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 450 0 1 {name=MTS2
W=1
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 100 0 0 {name=MPR
W=16
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 300 0 0 {name=MNR
W=8
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2220 450 0 0 {name=MTR1
W=1
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 450 0 1 {name=MTR2
W=1
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 100 0 0 {name=MPT
W=16
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 580 0 0 {name=MNT
W=8
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MTC
W=24
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 140 620 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {bias input diode, 5 uA} 60 665 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 300 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {lvt pair, 8 uA, 320 um2 a side against flicker} 300 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 300 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 300 0 1 {name=l4 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 280 360 0 1 {name=l5 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 520 450 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {tail cascode at VCM: keeps the tail current off the input common mode, which R1 feeds back positively} 560 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 580 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {tail, 4 x MNT, long for ratio accuracy} 560 625 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 580 0 0 {name=l8 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 420 100 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {load, 2 x MPS, 128 um2 against flicker} 300 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 100 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 100 0 0 {name=l11 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 660 100 0 1 {name=l12 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 620 230 0 1 {name=l13 sig_type=std_logic lab=O1P}
T {M2 and M4 mirror M1 and M3} 660 160 0 0 0.2 0.2 {}
T {Miller, 3.9 pF: loop crossover 3.8 to 7.5 MHz,
under the output pole with Cs1 on at ff, 85 C} 830 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 390 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {Miller zero, 5.3 kohm: above 1/gm of M5 at every corner, a zero in the
left half plane; more holds the loop gain near 1 past crossover at -40 C} 830 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {output stage, 25 uA, 24 um for gm at the output pole;
M3 keeps 150 mV over Vdsat at ff, 85 C} 900 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {output sink, 4 x MB0} 900 625 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 580 0 0 {name=l17 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 580 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 580 0 1 {name=l20 sig_type=std_logic lab=IB}
T {Miller, as CCP} 1470 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 390 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {Miller zero, as RZP} 1470 380 0 0 0.2 0.2 {}
T {M6, M8 mirror M5, M7} 1260 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {sense access, negligible pole} 1710 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 270 0 0 {name=l24 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1680 330 0 0 {name=l25 sig_type=std_logic lab=SENP}
C {devices/lab_pin.sym} 1660 500 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {sense access} 1710 490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 470 0 0 {name=l27 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1680 530 0 0 {name=l28 sig_type=std_logic lab=SENN}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {branch S diode} 1940 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {branch S cascode, degenerated by the triode pair} 1940 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l31 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1880 450 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {triode sense} 1820 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1960 450 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 160 0 0 {name=l36 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 2280 100 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {branch R diode} 2300 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2280 300 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {branch R, same as branch S} 2300 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2240 300 0 0 {name=l39 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2240 450 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {triode reference at VCM} 2180 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 450 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2200 450 0 0 {name=l42 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2360 450 0 1 {name=l43 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2580 100 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {copies branch R} 2600 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2580 580 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {tail reference diode} 2600 625 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2540 520 0 0 {name=l46 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 470 380 0 0 {name=l47 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 520 515 0 1 {name=l48 sig_type=std_logic lab=TC}
C {devices/lab_pin.sym} 420 200 0 0 {name=l49 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 800 340 0 1 {name=l50 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 1440 340 0 1 {name=l51 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 1900 380 0 0 {name=l52 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 2260 380 0 0 {name=l53 sig_type=std_logic lab=TR}
C {devices/lab_pin.sym} 2400 160 0 0 {name=l54 sig_type=std_logic lab=CMR}
N 140 420 140 560 {lab=IB}
N 140 560 140 590 {lab=IB}
N 100 620 100 560 {lab=IB}
N 100 560 140 560 {lab=IB}
N 140 650 140 800 {lab=VSS}
N 260 360 280 360 {lab=INN}
N 260 300 380 300 {lab=INP}
N 420 330 420 380 {lab=TAIL}
N 420 380 520 380 {lab=TAIL}
N 520 380 620 380 {lab=TAIL}
N 620 380 620 330 {lab=TAIL}
N 520 380 520 420 {lab=TAIL}
N 260 450 480 450 {lab=VCM}
N 520 480 520 550 {lab=TC}
N 520 610 520 800 {lab=VSS}
N 420 0 420 70 {lab=VDD}
N 620 0 620 70 {lab=VDD}
N 420 130 420 200 {lab=O1N}
N 420 200 420 270 {lab=O1N}
N 620 130 620 230 {lab=O1P}
N 620 230 620 270 {lab=O1P}
N 620 230 660 230 {lab=O1P}
N 420 200 800 200 {lab=O1N}
N 800 200 800 260 {lab=O1N}
N 800 320 800 360 {lab=ZP}
N 800 200 940 200 {lab=O1N}
N 940 200 940 100 {lab=O1N}
N 940 100 980 100 {lab=O1N}
N 1020 0 1020 70 {lab=VDD}
N 1020 130 1020 420 {lab=OUTP}
N 1020 420 1020 550 {lab=OUTP}
N 800 420 1020 420 {lab=OUTP}
N 1020 420 1120 420 {lab=OUTP}
N 1020 610 1020 800 {lab=VSS}
N 1220 0 1220 70 {lab=VDD}
N 1220 610 1220 800 {lab=VSS}
N 1220 130 1220 420 {lab=OUTN}
N 1220 420 1220 550 {lab=OUTN}
N 1260 100 1300 100 {lab=O1P}
N 1300 100 1300 200 {lab=O1P}
N 1300 200 1440 200 {lab=O1P}
N 660 230 1300 230 {lab=O1P}
N 1300 230 1300 200 {lab=O1P}
N 1440 200 1440 260 {lab=O1P}
N 1440 320 1440 360 {lab=ZN}
N 1220 420 1440 420 {lab=OUTN}
N 1440 420 1540 420 {lab=OUTN}
N 1920 0 1920 70 {lab=VDD}
N 1880 100 1880 160 {lab=CMC}
N 1880 160 1920 160 {lab=CMC}
N 1920 130 1920 160 {lab=CMC}
N 1920 160 1920 270 {lab=CMC}
N 1920 330 1920 380 {lab=TS}
N 1880 420 1880 380 {lab=TS}
N 1880 380 1920 380 {lab=TS}
N 1920 380 1960 380 {lab=TS}
N 1960 380 1960 420 {lab=TS}
N 1880 480 1880 800 {lab=VSS}
N 1960 480 1960 800 {lab=VSS}
N 1680 330 1800 330 {lab=SENP}
N 1800 330 1800 450 {lab=SENP}
N 1800 450 1840 450 {lab=SENP}
N 1680 530 1680 570 {lab=SENN}
N 1680 570 2040 570 {lab=SENN}
N 2040 570 2040 450 {lab=SENN}
N 2040 450 2000 450 {lab=SENN}
N 2280 0 2280 70 {lab=VDD}
N 2240 100 2240 160 {lab=CMR}
N 2240 160 2280 160 {lab=CMR}
N 2280 130 2280 160 {lab=CMR}
N 2280 160 2280 270 {lab=CMR}
N 2280 330 2280 380 {lab=TR}
N 2240 420 2240 380 {lab=TR}
N 2240 380 2280 380 {lab=TR}
N 2280 380 2320 380 {lab=TR}
N 2320 380 2320 420 {lab=TR}
N 2240 480 2240 800 {lab=VSS}
N 2320 480 2320 800 {lab=VSS}
N 2280 160 2500 160 {lab=CMR}
N 2500 160 2500 100 {lab=CMR}
N 2500 100 2540 100 {lab=CMR}
N 2580 0 2580 70 {lab=VDD}
N 2580 130 2580 520 {lab=TB}
N 2580 520 2580 550 {lab=TB}
N 2540 580 2540 520 {lab=TB}
N 2540 520 2580 520 {lab=TB}
N 2580 610 2580 800 {lab=VSS}
N 40 0 420 0 {lab=VDD}
N 420 0 620 0 {lab=VDD}
N 620 0 1020 0 {lab=VDD}
N 1020 0 1220 0 {lab=VDD}
N 1220 0 1920 0 {lab=VDD}
N 1920 0 2280 0 {lab=VDD}
N 2280 0 2580 0 {lab=VDD}
N 40 800 140 800 {lab=VSS}
N 140 800 520 800 {lab=VSS}
N 520 800 1020 800 {lab=VSS}
N 1020 800 1220 800 {lab=VSS}
N 1220 800 1880 800 {lab=VSS}
N 1880 800 1960 800 {lab=VSS}
N 1960 800 2240 800 {lab=VSS}
N 2240 800 2320 800 {lab=VSS}
N 2320 800 2580 800 {lab=VSS}
