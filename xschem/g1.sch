v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {G1 transconductor} -1700 -1100 0 0 0.6 0.6 {}
C {devices/iopin.sym} -3200 -1120 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -3200 -1060 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -3200 -1000 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -3200 -940 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -3200 -880 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -3200 -820 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -3200 -760 0 0 {name=p7 lab=VCM}
C {devices/ipin.sym} -3200 -700 0 0 {name=p8 lab=IB}
C {devices/ipin.sym} -3200 -640 0 0 {name=p9 lab=INIT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -780 0 0 {name=ML1
W=128
L=16
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
T {PMOS load 24 uA, long for flicker} 50 -790 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -640 0 0 {name=MPC1
W=16
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
T {PMOS cascode} 50 -650 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -420 0 0 {name=MC1
W=64
L=1
nf=4
mult=1
model=nfet_01v8
spiceprefix=X}
T {NMOS cascode at 24 uA: its Vgs swing at the peaks
moves the folding node, which sets G1 HD3} 50 -405 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MN1
W=2000
L=10
nf=80
mult=1
model=nfet_01v8
spiceprefix=X}
T {folding sink 127 uA, W/L 200 for Vdsat near 0.1 V, 20000 um2 against flicker} 50 510 0 0 0.14 0.14 {}
N 20 -810 20 -900 {lab=}
N 20 -750 20 -670 {lab=}
N 20 -610 20 -540 {lab=}
N 20 -540 20 -450 {lab=}
N 20 -540 320 -540 {lab=}
C {devices/lab_pin.sym} 320 -540 0 1 {name=l1 sig_type=std_logic lab=OUTN}
N 20 -390 20 -100 {lab=}
N 20 -100 20 200 {lab=}
N 20 200 20 490 {lab=}
C {sky130_fd_pr/res_high_po_5p73.sym} 20 700 0 0 {name=RD1a
L=93.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
T {sink degeneration 0.17 V as four units: noise current 4kT I / V_H, as much as ss_hot leaves; area for offset} 80 760 0 0 0.14 0.14 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 700 0 0 {name=RD1b
L=93.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 180 700 0 0 {name=RD1c
L=93.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 700 0 0 {name=RD1d
L=93.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 20 550 20 640 {lab=}
N 20 640 20 670 {lab=}
N 20 730 20 900 {lab=}
N 100 640 100 670 {lab=}
N 20 640 100 640 {lab=}
N 100 730 100 900 {lab=}
N 180 640 180 670 {lab=}
N 100 640 180 640 {lab=}
N 180 730 180 900 {lab=}
N 260 640 260 670 {lab=}
N 180 640 260 640 {lab=}
N 260 730 260 900 {lab=}
C {devices/lab_pin.sym} 0 700 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 700 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 700 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 700 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -780 0 0 {name=l6 sig_type=std_logic lab=PCMFB}
C {devices/lab_pin.sym} 20 -780 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -640 0 0 {name=l8 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} 20 -640 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l10 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 520 0 0 {name=l12 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l14 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l15 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 20 550 0 1 {name=l16 sig_type=std_logic lab=DP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -780 0 1 {name=ML2
W=128
L=16
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
T {mirror of ML1} 1140 -790 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -640 0 1 {name=MPC2
W=16
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
T {mirror of MPC1} 1140 -650 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -420 0 1 {name=MC2
W=64
L=1
nf=4
mult=1
model=nfet_01v8
spiceprefix=X}
T {mirror of MC1} 1200 -400 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 520 0 1 {name=MN2
W=2000
L=10
nf=80
mult=1
model=nfet_01v8
spiceprefix=X}
T {mirror of MN1} 1140 510 0 0 0.14 0.14 {}
N 1380 -810 1380 -900 {lab=}
N 1380 -750 1380 -670 {lab=}
N 1380 -610 1380 -540 {lab=}
N 1380 -540 1380 -450 {lab=}
N 1380 -540 1080 -540 {lab=}
C {devices/lab_pin.sym} 1080 -540 0 0 {name=l17 sig_type=std_logic lab=OUTP}
N 1380 -390 1380 -100 {lab=}
N 1380 -100 1380 200 {lab=}
N 1380 200 1380 490 {lab=}
C {sky130_fd_pr/res_high_po_5p73.sym} 1380 700 0 0 {name=RD2a
L=93.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
T {mirror of RD1a} 960 760 0 0 0.14 0.14 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 700 0 0 {name=RD2b
L=93.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1220 700 0 0 {name=RD2c
L=93.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1140 700 0 0 {name=RD2d
L=93.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1380 550 1380 640 {lab=}
N 1380 640 1380 670 {lab=}
N 1380 730 1380 900 {lab=}
N 1300 640 1300 670 {lab=}
N 1380 640 1300 640 {lab=}
N 1300 730 1300 900 {lab=}
N 1220 640 1220 670 {lab=}
N 1300 640 1220 640 {lab=}
N 1220 730 1220 900 {lab=}
N 1140 640 1140 670 {lab=}
N 1220 640 1140 640 {lab=}
N 1140 730 1140 900 {lab=}
C {devices/lab_pin.sym} 1360 700 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 700 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -780 0 1 {name=l22 sig_type=std_logic lab=PCMFB}
C {devices/lab_pin.sym} 1380 -780 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -640 0 1 {name=l24 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} 1380 -640 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l26 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1380 -420 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l28 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -750 0 0 {name=l30 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l31 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l32 sig_type=std_logic lab=DN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -160 0 0 {name=MP1
W=1200
L=2
nf=40
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
T {lvt pair, wells on VCM: 0.3 V of body effect opens the drain
window and keeps the supply off the gates; W/L 600 for gm/Id
near 15, 2400 um2 against flicker} 370 -170 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -160 0 1 {name=MP2
W=1200
L=2
nf=40
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
T {mirror of MP1} 820 -170 0 0 0.14 0.14 {}
N 340 -130 340 -100 {lab=}
N 340 -100 20 -100 {lab=}
N 1060 -130 1060 -100 {lab=}
N 1060 -100 1380 -100 {lab=}
C {devices/lab_pin.sym} 300 -160 0 0 {name=l35 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 340 -160 0 1 {name=l37 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1100 -160 0 1 {name=l38 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1060 -160 0 0 {name=l40 sig_type=std_logic lab=VCM}
T {tail and source resistors} 420 -980 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -830 0 0 {name=RT1
L=5.41
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 -830 0 0 {name=RT2
L=5.41
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 580 -830 0 0 {name=l301 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -830 0 0 {name=l302 sig_type=std_logic lab=VSS}
N 600 -860 600 -900 {lab=}
N 800 -860 800 -900 {lab=}
N 600 -800 600 -780 {lab=}
N 600 -780 700 -780 {lab=}
N 700 -780 800 -780 {lab=}
N 800 -780 800 -800 {lab=}
C {devices/lab_pin.sym} 600 -780 0 0 {name=l303 sig_type=std_logic lab=STL}
T {tail degeneration, 0.15 V with RT2} 380 -885 0 0 0.14 0.14 {}
T {second half of the tail degeneration} 830 -885 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -720 0 0 {name=MTAIL
W=1600
L=2
nf=80
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
N 700 -780 700 -750 {lab=}
C {devices/lab_pin.sym} 660 -720 0 0 {name=l304 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 700 -720 0 1 {name=l305 sig_type=std_logic lab=VDD}
T {200 uA tail, 100 uA a side} 760 -705 0 0 0.14 0.14 {}
N 700 -690 700 -600 {lab=}
N 700 -600 700 -500 {lab=}
C {devices/lab_pin.sym} 700 -600 0 1 {name=l306 sig_type=std_logic lab=TAIL}
N 340 -500 440 -500 {lab=}
N 440 -500 540 -500 {lab=}
N 540 -500 640 -500 {lab=}
N 640 -500 700 -500 {lab=}
N 700 -500 760 -500 {lab=}
N 760 -500 860 -500 {lab=}
N 860 -500 960 -500 {lab=}
N 960 -500 1060 -500 {lab=}
C {sky130_fd_pr/res_high_po_1p41.sym} 340 -440 0 0 {name=RSP1
L=35.2
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 -440 0 0 {name=l307 sig_type=std_logic lab=VSS}
N 340 -500 340 -470 {lab=}
N 340 -410 340 -400 {lab=}
C {sky130_fd_pr/res_high_po_1p41.sym} 440 -440 0 0 {name=RSP2
L=35.2
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -440 0 0 {name=l308 sig_type=std_logic lab=VSS}
N 440 -500 440 -470 {lab=}
N 440 -410 440 -400 {lab=}
C {sky130_fd_pr/res_high_po_1p41.sym} 540 -440 0 0 {name=RSP3
L=35.2
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -440 0 0 {name=l309 sig_type=std_logic lab=VSS}
N 540 -500 540 -470 {lab=}
N 540 -410 540 -400 {lab=}
C {sky130_fd_pr/res_high_po_1p41.sym} 640 -440 0 0 {name=RSP4
L=35.2
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 -440 0 0 {name=l310 sig_type=std_logic lab=VSS}
N 640 -500 640 -470 {lab=}
N 640 -410 640 -400 {lab=}
N 340 -400 440 -400 {lab=}
N 440 -400 540 -400 {lab=}
N 540 -400 640 -400 {lab=}
C {sky130_fd_pr/res_high_po_1p41.sym} 1060 -440 0 0 {name=RSN1
L=35.2
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 -440 0 0 {name=l311 sig_type=std_logic lab=VSS}
N 1060 -500 1060 -470 {lab=}
N 1060 -410 1060 -400 {lab=}
C {sky130_fd_pr/res_high_po_1p41.sym} 960 -440 0 0 {name=RSN2
L=35.2
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 940 -440 0 0 {name=l312 sig_type=std_logic lab=VSS}
N 960 -500 960 -470 {lab=}
N 960 -410 960 -400 {lab=}
C {sky130_fd_pr/res_high_po_1p41.sym} 860 -440 0 0 {name=RSN3
L=35.2
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 -440 0 0 {name=l313 sig_type=std_logic lab=VSS}
N 860 -500 860 -470 {lab=}
N 860 -410 860 -400 {lab=}
C {sky130_fd_pr/res_high_po_1p41.sym} 760 -440 0 0 {name=RSN4
L=35.2
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 740 -440 0 0 {name=l314 sig_type=std_logic lab=VSS}
N 760 -500 760 -470 {lab=}
N 760 -410 760 -400 {lab=}
N 760 -400 860 -400 {lab=}
N 860 -400 960 -400 {lab=}
N 960 -400 1060 -400 {lab=}
N 340 -400 340 -300 {lab=}
N 340 -300 340 -190 {lab=}
N 1060 -400 1060 -300 {lab=}
N 1060 -300 1060 -190 {lab=}
C {devices/lab_pin.sym} 340 -300 0 0 {name=l315 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l316 sig_type=std_logic lab=SN}
T {Rs 2.09 kohm as four units in parallel:
(gm + gmbs) Rs near 4, area for offset} 360 -385 0 0 0.14 0.14 {}
T {unit of Rs} 450 -350 0 0 0.14 0.14 {}
T {unit of Rs} 550 -350 0 0 0.14 0.14 {}
T {unit of Rs} 650 -350 0 0 0.14 0.14 {}
T {mirror of RSP1} 900 -385 0 0 0.14 0.14 {}
T {unit of Rs} 970 -350 0 0 0.14 0.14 {}
T {unit of Rs} 870 -350 0 0 0.14 0.14 {}
T {unit of Rs} 770 -350 0 0 0.14 0.14 {}
T {bias from IB} -2760 -980 0 0 0.3 0.3 {}
T {sink and cascode bias} -2140 -980 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -2680 700 0 1 {name=MB0
W=32
L=8
nf=4
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -2700 700 0 0 {name=l317 sig_type=std_logic lab=VSS}
N -2700 400 -2700 620 {lab=}
N -2700 620 -2700 670 {lab=}
C {devices/lab_pin.sym} -2700 400 0 0 {name=l318 sig_type=std_logic lab=IB}
N -2660 700 -2640 700 {lab=}
N -2640 700 -2640 620 {lab=}
C {sky130_fd_pr/res_high_po_1p41.sym} -2480 -830 0 0 {name=RPB
L=129
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -2500 -830 0 0 {name=l319 sig_type=std_logic lab=VSS}
N -2480 -860 -2480 -900 {lab=}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2460 -720 0 1 {name=MPB
W=40
L=2
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -2480 -720 0 0 {name=l320 sig_type=std_logic lab=VDD}
N -2480 -800 -2480 -750 {lab=}
C {devices/lab_pin.sym} -2480 -800 0 1 {name=l321 sig_type=std_logic lab=SPB}
N -2480 -690 -2480 -640 {lab=}
N -2440 -720 -2420 -720 {lab=}
N -2420 -720 -2420 -640 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} -2500 700 0 0 {name=MB1
W=32
L=8
nf=4
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -2480 700 0 1 {name=l322 sig_type=std_logic lab=VSS}
N -2520 700 -2520 700 {lab=}
N -2520 700 -2520 620 {lab=}
C {sky130_fd_pr/res_high_po_1p41.sym} -2480 800 0 0 {name=RB1
L=85.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -2500 800 0 0 {name=l323 sig_type=std_logic lab=VSS}
N -2480 730 -2480 770 {lab=}
N -2480 830 -2480 900 {lab=}
N -2480 -640 -2480 670 {lab=}
C {devices/lab_pin.sym} -2480 730 0 1 {name=l324 sig_type=std_logic lab=SB1}
T {PMOS bias diode, 1/40 of the
tail} -2470 -620 0 0 0.14 0.14 {}
T {0.15 V degeneration: the tail
carries 40 x its reference noise} -2470 -595 0 0 0.14 0.14 {}
T {5 uA into the PMOS bias diode} -2470 845 0 0 0.14 0.14 {}
T {as RB0} -2470 870 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} -2260 -830 0 1 {name=MPX
W=2.0
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -2280 -830 0 0 {name=l325 sig_type=std_logic lab=VDD}
N -2280 -860 -2280 -900 {lab=}
N -2280 -800 -2280 -760 {lab=}
N -2240 -830 -2220 -830 {lab=}
N -2220 -830 -2220 -760 {lab=}
N -2220 -760 -2280 -760 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} -2300 700 0 0 {name=MB2
W=32
L=8
nf=4
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -2280 700 0 1 {name=l326 sig_type=std_logic lab=VSS}
N -2320 700 -2320 700 {lab=}
N -2320 700 -2320 620 {lab=}
C {sky130_fd_pr/res_high_po_1p41.sym} -2280 800 0 0 {name=RB2
L=85.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -2300 800 0 0 {name=l327 sig_type=std_logic lab=VSS}
N -2280 730 -2280 770 {lab=}
N -2280 830 -2280 900 {lab=}
N -2280 -760 -2280 0 {lab=}
N -2280 0 -2280 670 {lab=}
C {devices/lab_pin.sym} -2280 0 0 1 {name=l328 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} -2280 730 0 1 {name=l329 sig_type=std_logic lab=SB2}
T {narrow PCAS diode: the loads
keep 55 mV at ss_hot} -2270 -620 0 0 0.14 0.14 {}
T {5 uA for PCAS} -2270 845 0 0 0.14 0.14 {}
T {as RB0} -2270 870 0 0 0.14 0.14 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -2080 -830 0 0 {name=RPS1
L=129
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -2100 -830 0 0 {name=l330 sig_type=std_logic lab=VSS}
N -2080 -860 -2080 -900 {lab=}
C {sky130_fd_pr/res_high_po_1p41.sym} -1940 -830 0 0 {name=RPS2
L=129
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -1960 -830 0 0 {name=l331 sig_type=std_logic lab=VSS}
N -1940 -860 -1940 -900 {lab=}
C {sky130_fd_pr/res_high_po_1p41.sym} -1800 -830 0 0 {name=RPS3
L=129
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -1820 -830 0 0 {name=l332 sig_type=std_logic lab=VSS}
N -1800 -860 -1800 -900 {lab=}
C {sky130_fd_pr/res_high_po_1p41.sym} -1660 -830 0 0 {name=RPS4
L=129
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -1680 -830 0 0 {name=l333 sig_type=std_logic lab=VSS}
N -1660 -860 -1660 -900 {lab=}
N -2080 -800 -2080 -780 {lab=}
N -1940 -800 -1940 -780 {lab=}
N -1800 -800 -1800 -780 {lab=}
N -1660 -800 -1660 -780 {lab=}
N -2080 -780 -1940 -780 {lab=}
N -1940 -780 -1800 -780 {lab=}
N -1800 -780 -1660 -780 {lab=}
C {devices/lab_pin.sym} -1660 -780 0 1 {name=l334 sig_type=std_logic lab=SPS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2100 -720 0 0 {name=MPS
W=160
L=2
nf=16
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -2080 -720 0 1 {name=l335 sig_type=std_logic lab=VDD}
N -2080 -780 -2080 -750 {lab=}
N -2120 -720 -2140 -720 {lab=}
N -2140 -720 -2140 -640 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} -2100 700 0 0 {name=MNS
W=314.96
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -2080 700 0 1 {name=l336 sig_type=std_logic lab=VSS}
N -2080 -690 -2080 100 {lab=}
N -2080 100 -2080 640 {lab=}
N -2080 640 -2080 670 {lab=}
C {devices/lab_pin.sym} -2080 100 0 1 {name=l337 sig_type=std_logic lab=NBIAS}
N -2120 700 -2140 700 {lab=}
N -2140 700 -2140 640 {lab=}
N -2140 640 -2080 640 {lab=}
C {sky130_fd_pr/res_high_po_5p73.sym} -2080 800 2 0 {name=RDS
L=148.1
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -2060 800 0 1 {name=l338 sig_type=std_logic lab=VSS}
N -2080 730 -2080 770 {lab=}
C {devices/lab_pin.sym} -2080 770 0 1 {name=l339 sig_type=std_logic lab=DS}
N -2080 830 -2080 900 {lab=}
T {20 uA into the sink replica:
charges the sinks' 300 pF of gate
within the INIT time at ss_cold} -2070 -620 0 0 0.14 0.14 {}
T {as RPB, four units for 20 uA} -2070 -770 0 0 0.14 0.14 {}
T {unit of RPS} -1930 -770 0 0 0.14 0.14 {}
T {unit of RPS} -1790 -770 0 0 0.14 0.14 {}
T {unit of RPS} -1650 -770 0 0 0.14 0.14 {}
T {sink replica, 1/6.35 at 20 uA} -2070 845 0 0 0.14 0.14 {}
T {replica degeneration, 6.35 x RD} -2070 870 0 0 0.14 0.14 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -1480 -830 0 0 {name=RPN
L=129
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -1500 -830 0 0 {name=l340 sig_type=std_logic lab=VSS}
N -1480 -860 -1480 -900 {lab=}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1500 -720 0 0 {name=MPN
W=40
L=2
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -1480 -720 0 1 {name=l341 sig_type=std_logic lab=VDD}
N -1480 -800 -1480 -750 {lab=}
C {devices/lab_pin.sym} -1480 -800 0 1 {name=l342 sig_type=std_logic lab=SPN}
N -1520 -720 -1540 -720 {lab=}
N -1540 -720 -1540 -640 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} -1500 400 0 0 {name=MNX
W=13.3
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -1480 400 0 1 {name=l343 sig_type=std_logic lab=VSS}
N -1480 -690 -1480 -100 {lab=}
N -1480 -100 -1480 340 {lab=}
N -1480 340 -1480 370 {lab=}
C {devices/lab_pin.sym} -1480 -100 0 1 {name=l344 sig_type=std_logic lab=NCAS}
N -1520 400 -1540 400 {lab=}
N -1540 400 -1540 340 {lab=}
N -1540 340 -1480 340 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} -1500 700 0 0 {name=MBX
W=32
L=8
nf=4
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -1480 700 0 1 {name=l345 sig_type=std_logic lab=VSS}
N -1520 700 -1520 700 {lab=}
N -1520 700 -1520 620 {lab=}
C {sky130_fd_pr/res_high_po_1p41.sym} -1480 800 0 0 {name=RBX
L=85.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -1500 800 0 0 {name=l346 sig_type=std_logic lab=VSS}
N -1480 730 -1480 770 {lab=}
N -1480 830 -1480 900 {lab=}
N -1480 430 -1480 500 {lab=}
N -1480 500 -1480 670 {lab=}
C {devices/lab_pin.sym} -1480 730 0 1 {name=l347 sig_type=std_logic lab=SBX}
C {sky130_fd_pr/res_high_po_1p41.sym} -1300 430 0 0 {name=RK
L=373.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} -1300 570 0 0 {name=RF
L=320.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -1320 430 0 0 {name=l348 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1320 570 0 0 {name=l349 sig_type=std_logic lab=VSS}
N -1480 500 -1300 500 {lab=}
N -1300 460 -1300 500 {lab=}
N -1300 500 -1300 540 {lab=}
C {devices/lab_pin.sym} -1300 500 0 1 {name=l350 sig_type=std_logic lab=FX}
N -1300 400 -1300 360 {lab=}
C {devices/lab_pin.sym} -1300 360 0 0 {name=l351 sig_type=std_logic lab=TAIL}
N -1300 600 -1300 900 {lab=}
T {5 uA down through the cascode
replica} -1470 -620 0 0 0.14 0.14 {}
T {as RPB} -1470 -595 0 0 0.14 0.14 {}
T {cascode replica at the cascode
density, NCAS one Vgs above FX} -1470 250 0 0 0.14 0.14 {}
T {divider from the tail: FX = 0.462
of the tail node, a depth below
the sources that needs no resistor
match} -1290 275 0 0 0.14 0.14 {}
T {lower leg of the divider, 160 kohm
in all} -1290 620 0 0 0.14 0.14 {}
T {returns the 5 uA of MNX} -1470 845 0 0 0.14 0.14 {}
T {as RB0} -1470 870 0 0 0.14 0.14 {}
N -2700 730 -2700 770 {lab=}
C {sky130_fd_pr/res_high_po_1p41.sym} -2700 800 0 0 {name=RB0
L=85.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -2720 800 0 0 {name=l352 sig_type=std_logic lab=VSS}
N -2700 830 -2700 900 {lab=}
C {devices/lab_pin.sym} -2700 770 0 0 {name=l353 sig_type=std_logic lab=SB0}
T {bias input diode, 5 uA, 32/8
against flicker} -2690 845 0 0 0.14 0.14 {}
T {0.1 V degeneration, as on every
IB mirror} -2690 870 0 0 0.14 0.14 {}
N -2700 620 -2640 620 {lab=}
N -2640 620 -2520 620 {lab=}
N -2520 620 -2320 620 {lab=}
N -2320 620 -1520 620 {lab=}
N -2540 -640 -2480 -640 {lab=}
N -2480 -640 -2420 -640 {lab=}
N -2420 -640 -2140 -640 {lab=}
N -2140 -640 -1540 -640 {lab=}
C {devices/lab_pin.sym} -2540 -640 0 0 {name=l354 sig_type=std_logic lab=PBIAS}
T {INP clamp and INIT} -1060 140 0 0 0.3 0.3 {}
N -1000 200 -1000 230 {lab=}
C {sky130_fd_pr/diode.sym} -1000 260 2 0 {name=DDP1
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N -1000 290 -1000 320 {lab=}
C {devices/lab_pin.sym} -1000 320 0 0 {name=l355 sig_type=std_logic lab=DP1}
C {sky130_fd_pr/diode.sym} -1000 350 2 0 {name=DDP2
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N -1000 380 -1000 410 {lab=}
C {devices/lab_pin.sym} -1000 410 0 0 {name=l356 sig_type=std_logic lab=DP2}
C {sky130_fd_pr/diode.sym} -1000 440 2 0 {name=DDP3
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N -1000 470 -1000 500 {lab=}
C {devices/lab_pin.sym} -1000 500 0 0 {name=l357 sig_type=std_logic lab=DP3}
C {sky130_fd_pr/diode.sym} -1000 530 2 0 {name=DDP4
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N -1000 560 -1000 590 {lab=}
C {devices/lab_pin.sym} -1000 590 0 0 {name=l358 sig_type=std_logic lab=DP4}
C {sky130_fd_pr/diode.sym} -1000 620 2 0 {name=DDP5
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N -1000 650 -1000 680 {lab=}
C {devices/lab_pin.sym} -1000 680 0 0 {name=l359 sig_type=std_logic lab=DP5}
C {sky130_fd_pr/diode.sym} -1000 710 2 0 {name=DDP6
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N -1000 740 -1000 900 {lab=}
C {sky130_fd_pr/diode.sym} -760 710 0 0 {name=DUP1
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N -760 680 -760 650 {lab=}
C {devices/lab_pin.sym} -760 680 0 0 {name=l360 sig_type=std_logic lab=UP1}
C {sky130_fd_pr/diode.sym} -760 620 0 0 {name=DUP2
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N -760 590 -760 560 {lab=}
C {devices/lab_pin.sym} -760 590 0 0 {name=l361 sig_type=std_logic lab=UP2}
C {sky130_fd_pr/diode.sym} -760 530 0 0 {name=DUP3
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N -760 500 -760 470 {lab=}
C {devices/lab_pin.sym} -760 500 0 0 {name=l362 sig_type=std_logic lab=UP3}
C {sky130_fd_pr/diode.sym} -760 440 0 0 {name=DUP4
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N -760 410 -760 380 {lab=}
C {devices/lab_pin.sym} -760 410 0 0 {name=l363 sig_type=std_logic lab=UP4}
C {sky130_fd_pr/diode.sym} -760 350 0 0 {name=DUP5
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N -760 320 -760 290 {lab=}
C {devices/lab_pin.sym} -760 320 0 0 {name=l364 sig_type=std_logic lab=UP5}
C {sky130_fd_pr/diode.sym} -760 260 0 0 {name=DUP6
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N -760 740 -760 900 {lab=}
N -760 230 -760 200 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} -560 300 0 0 {name=MIP
W=0.42
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -540 300 0 1 {name=l365 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 300 0 0 {name=l366 sig_type=std_logic lab=INIT}
N -540 270 -540 200 {lab=}
N -540 330 -540 900 {lab=}
N -1060 200 -1000 200 {lab=}
N -1000 200 -760 200 {lab=}
N -760 200 -540 200 {lab=}
C {devices/lab_pin.sym} -1060 200 0 0 {name=l367 sig_type=std_logic lab=INP}
T {INIT switch on MIC, 8 um long: its
drain junction and off channel set
the junction share at 85 C} -530 350 0 0 0.14 0.14 {}
T {INN clamp, INIT and REF capacitor} 1520 140 0 0 0.3 0.3 {}
N 2400 200 2400 230 {lab=}
C {sky130_fd_pr/diode.sym} 2400 260 2 1 {name=DDN1
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N 2400 290 2400 320 {lab=}
C {devices/lab_pin.sym} 2400 320 0 1 {name=l368 sig_type=std_logic lab=DN1}
C {sky130_fd_pr/diode.sym} 2400 350 2 1 {name=DDN2
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N 2400 380 2400 410 {lab=}
C {devices/lab_pin.sym} 2400 410 0 1 {name=l369 sig_type=std_logic lab=DN2}
C {sky130_fd_pr/diode.sym} 2400 440 2 1 {name=DDN3
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N 2400 470 2400 500 {lab=}
C {devices/lab_pin.sym} 2400 500 0 1 {name=l370 sig_type=std_logic lab=DN3}
C {sky130_fd_pr/diode.sym} 2400 530 2 1 {name=DDN4
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N 2400 560 2400 590 {lab=}
C {devices/lab_pin.sym} 2400 590 0 1 {name=l371 sig_type=std_logic lab=DN4}
C {sky130_fd_pr/diode.sym} 2400 620 2 1 {name=DDN5
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N 2400 650 2400 680 {lab=}
C {devices/lab_pin.sym} 2400 680 0 1 {name=l372 sig_type=std_logic lab=DN5}
C {sky130_fd_pr/diode.sym} 2400 710 2 1 {name=DDN6
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N 2400 740 2400 900 {lab=}
C {sky130_fd_pr/diode.sym} 2160 710 0 1 {name=DUN1
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N 2160 680 2160 650 {lab=}
C {devices/lab_pin.sym} 2160 680 0 1 {name=l373 sig_type=std_logic lab=UN1}
C {sky130_fd_pr/diode.sym} 2160 620 0 1 {name=DUN2
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N 2160 590 2160 560 {lab=}
C {devices/lab_pin.sym} 2160 590 0 1 {name=l374 sig_type=std_logic lab=UN2}
C {sky130_fd_pr/diode.sym} 2160 530 0 1 {name=DUN3
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N 2160 500 2160 470 {lab=}
C {devices/lab_pin.sym} 2160 500 0 1 {name=l375 sig_type=std_logic lab=UN3}
C {sky130_fd_pr/diode.sym} 2160 440 0 1 {name=DUN4
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N 2160 410 2160 380 {lab=}
C {devices/lab_pin.sym} 2160 410 0 1 {name=l376 sig_type=std_logic lab=UN4}
C {sky130_fd_pr/diode.sym} 2160 350 0 1 {name=DUN5
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N 2160 320 2160 290 {lab=}
C {devices/lab_pin.sym} 2160 320 0 1 {name=l377 sig_type=std_logic lab=UN5}
C {sky130_fd_pr/diode.sym} 2160 260 0 1 {name=DUN6
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
N 2160 740 2160 900 {lab=}
N 2160 230 2160 200 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 1960 300 0 1 {name=MIN
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1940 300 0 0 {name=l378 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 300 0 1 {name=l379 sig_type=std_logic lab=INIT}
N 1940 270 1940 200 {lab=}
N 1940 330 1940 900 {lab=}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 300 0 0 {name=CREF1
model=cap_mim_m3_1
W=86.6
L=86.6
MF=1
spiceprefix=X}
N 1520 270 1520 200 {lab=}
N 1520 330 1520 900 {lab=}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 300 0 0 {name=CREF2
model=cap_mim_m3_1
W=86.6
L=86.6
MF=1
spiceprefix=X}
N 1740 270 1740 200 {lab=}
N 1740 330 1740 900 {lab=}
N 1520 200 1740 200 {lab=}
N 1740 200 1940 200 {lab=}
N 1940 200 2160 200 {lab=}
N 2160 200 2400 200 {lab=}
N 2400 200 2460 200 {lab=}
C {devices/lab_pin.sym} 2460 200 0 1 {name=l380 sig_type=std_logic lab=INN}
T {REF 30 pF in two units: junction
noise of REF under 1 uV at 85 C} 1530 360 0 0 0.14 0.14 {}
T {second unit of the REF capacitor} 1750 360 0 0 0.14 0.14 {}
T {INIT switch on REF, 4 um long to
settle the 30 pF before INIT falls} 1773 400 0 0 0.14 0.14 {}
T {output common mode} 2700 -980 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 -540 0 0 {name=RCM2
L=433.54
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2880 -540 0 0 {name=RCM1
L=433.54
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2680 -540 0 0 {name=l381 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2860 -540 0 0 {name=l382 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 -780 0 0 {name=MCL1
W=25.6
L=16
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3280 -780 0 1 {name=MCL2
W=25.6
L=16
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3060 -780 0 1 {name=l383 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3260 -780 0 0 {name=l384 sig_type=std_logic lab=VDD}
N 3060 -810 3060 -900 {lab=}
N 3260 -810 3260 -900 {lab=}
N 3020 -780 3000 -780 {lab=}
N 3000 -780 3000 -720 {lab=}
N 3000 -720 3060 -720 {lab=}
N 3300 -780 3320 -780 {lab=}
N 3320 -780 3320 -720 {lab=}
N 3320 -720 3260 -720 {lab=}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3040 -600 0 0 {name=MCM1
W=16
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3280 -600 0 1 {name=MCM2
W=16
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3060 -600 0 1 {name=l385 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3260 -600 0 0 {name=l386 sig_type=std_logic lab=VSS}
N 3060 -750 3060 -720 {lab=}
N 3060 -720 3060 -630 {lab=}
N 3260 -750 3260 -720 {lab=}
N 3260 -720 3260 -630 {lab=}
C {devices/lab_pin.sym} 3000 -720 0 0 {name=l387 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 3320 -720 0 1 {name=l388 sig_type=std_logic lab=PCMFB}
N 3060 -570 3060 -540 {lab=}
N 3060 -540 3160 -540 {lab=}
N 3160 -540 3260 -540 {lab=}
N 3260 -540 3260 -570 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 3140 -480 0 0 {name=MCT
W=51.2
L=8
nf=4
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3160 -480 0 1 {name=l389 sig_type=std_logic lab=VSS}
N 3160 -540 3160 -510 {lab=}
C {devices/lab_pin.sym} 3160 -540 0 1 {name=l390 sig_type=std_logic lab=CMT}
C {devices/lab_pin.sym} 3120 -480 0 0 {name=l391 sig_type=std_logic lab=IB}
C {sky130_fd_pr/res_high_po_1p41.sym} 3160 -380 0 0 {name=RCT
L=53.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3140 -380 0 0 {name=l392 sig_type=std_logic lab=VSS}
N 3160 -450 3160 -410 {lab=}
C {devices/lab_pin.sym} 3160 -410 0 1 {name=l393 sig_type=std_logic lab=SCT}
N 3160 -350 3160 900 {lab=}
C {devices/lab_pin.sym} 3300 -600 0 1 {name=l394 sig_type=std_logic lab=VCM}
N 3020 -600 2880 -600 {lab=}
N 2880 -600 2700 -600 {lab=}
N 2880 -600 2880 -570 {lab=}
N 2700 -600 2700 -570 {lab=}
C {devices/lab_pin.sym} 2700 -600 0 0 {name=l395 sig_type=std_logic lab=CMS}
N 2880 -510 2880 -470 {lab=}
N 2700 -510 2700 -470 {lab=}
C {devices/lab_pin.sym} 2880 -470 0 0 {name=l396 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2700 -470 0 0 {name=l397 sig_type=std_logic lab=OUTN}
T {CMFB load} 2780 -790 0 0 0.14 0.14 {}
T {CMFB load, sets PCMFB for the loads} 3340 -790 0 0 0.14 0.14 {}
T {CMFB pair, sense side, wide for a low Vgs} 2730 -655 0 0 0.14 0.14 {}
T {CMFB pair, VCM side} 3340 -640 0 0 0.14 0.14 {}
T {CMFB tail 8 uA} 3280 -480 0 0 0.14 0.14 {}
T {as RB0, scaled for 8 uA} 3280 -390 0 0 0.14 0.14 {}
T {100 kohm common-mode sense} 2895 -490 0 0 0.14 0.14 {}
T {mirror of RCM1} 2715 -490 0 0 0.14 0.14 {}
N -2900 -900 -2480 -900 {lab=}
N -2480 -900 -2280 -900 {lab=}
N -2280 -900 -2080 -900 {lab=}
N -2080 -900 -1940 -900 {lab=}
N -1940 -900 -1800 -900 {lab=}
N -1800 -900 -1660 -900 {lab=}
N -1660 -900 -1480 -900 {lab=}
N -1480 -900 20 -900 {lab=}
N 20 -900 600 -900 {lab=}
N 600 -900 800 -900 {lab=}
N 800 -900 1380 -900 {lab=}
N 1380 -900 3060 -900 {lab=}
N 3060 -900 3260 -900 {lab=}
C {devices/lab_pin.sym} -2900 -900 0 0 {name=l398 sig_type=std_logic lab=VDD}
N -2900 900 -2700 900 {lab=}
N -2700 900 -2480 900 {lab=}
N -2480 900 -2280 900 {lab=}
N -2280 900 -2080 900 {lab=}
N -2080 900 -1480 900 {lab=}
N -1480 900 -1300 900 {lab=}
N -1300 900 -1000 900 {lab=}
N -1000 900 -760 900 {lab=}
N -760 900 -540 900 {lab=}
N -540 900 20 900 {lab=}
N 20 900 100 900 {lab=}
N 100 900 180 900 {lab=}
N 180 900 260 900 {lab=}
N 260 900 1140 900 {lab=}
N 1140 900 1220 900 {lab=}
N 1220 900 1300 900 {lab=}
N 1300 900 1380 900 {lab=}
N 1380 900 1520 900 {lab=}
N 1520 900 1740 900 {lab=}
N 1740 900 1940 900 {lab=}
N 1940 900 2160 900 {lab=}
N 2160 900 2400 900 {lab=}
N 2400 900 3160 900 {lab=}
C {devices/lab_pin.sym} -2900 900 0 0 {name=l399 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 200 0 0 {name=MSU1
W=20
L=0.5
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
T {start-up follower for NBIAS: the replica's 20 uA alone takes
about 14 us to lift NBIAS's 360 pF of sink gates by 0.8 V, and
meanwhile FP rises with VDD; this lvt follower holds NBIAS one
threshold below FP until the sinks take their current; at its
bias FP sits 0.44 V below NBIAS, so it is off; 20/0.5 um lvt left
0.43 mV between the inputs at ss_hot, 10/0.5 um 0.61 mV} 210 240 0 0 0.14 0.14 {}
N 20 200 140 200 {lab=}
N 180 170 180 130 {lab=}
N 180 230 180 270 {lab=}
C {devices/lab_pin.sym} 180 130 3 1 {name=l400 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 270 1 1 {name=l401 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 180 200 0 1 {name=l402 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 200 0 1 {name=MSU2
W=20
L=0.5
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
T {mirror of MSU1} 1090 250 0 0 0.14 0.14 {}
N 1380 200 1260 200 {lab=}
N 1220 170 1220 130 {lab=}
N 1220 230 1220 270 {lab=}
C {devices/lab_pin.sym} 1220 130 3 1 {name=l403 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 270 1 1 {name=l404 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l405 sig_type=std_logic lab=VSS}
