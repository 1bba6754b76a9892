v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {G1 transconductor} 0 -160 0 0 0.5 0.5 {}
C {devices/iopin.sym} 40 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 900 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 880 440 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 2400 440 0 1 {name=p4 lab=INN}
C {devices/opin.sym} 3260 260 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} 3260 320 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} 3160 500 0 1 {name=p7 lab=VCM}
C {devices/ipin.sym} 120 620 0 0 {name=p8 lab=IB}
C {devices/ipin.sym} 880 820 0 0 {name=p9 lab=INIT}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=MB0
W=8
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 760 0 0 {name=MB1
W=8
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 260 100 0 0 {name=MPB
W=5.0
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1580 100 0 0 {name=MTAIL
W=140
L=2
nf=14
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 440 0 0 {name=MP1
W=336
L=4
nf=24
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 440 0 1 {name=MP2
W=336
L=4
nf=24
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 1420 210 0 0 {name=RSPA
L=11.93
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1420 300 0 0 {name=RSPB
L=11.93
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 210 0 1 {name=RSPC
L=11.93
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 300 0 1 {name=RSPD
L=11.93
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1780 210 0 1 {name=RSNA
L=11.93
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1780 300 0 1 {name=RSNB
L=11.93
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 210 0 0 {name=RSNC
L=11.93
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 300 0 0 {name=RSND
L=11.93
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1240 650 0 0 {name=MN1
W=408
L=12
nf=24
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 650 0 1 {name=MN2
W=408
L=12
nf=24
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po_5p73.sym} 1260 760 0 0 {name=RD1
L=40.4
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1940 760 0 1 {name=RD2
L=40.4
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=MPS
W=5.0
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 620 0 0 {name=MNS
W=24.0
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 440 740 0 0 {name=RDS
L=172.53
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1240 560 0 0 {name=MC1
W=8
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 560 0 1 {name=MC2
W=8
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 300 0 0 {name=MPC1
W=16
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 300 0 1 {name=MPC2
W=16
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 100 0 0 {name=ML1
W=128
L=16
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 100 0 1 {name=ML2
W=128
L=16
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 100 0 0 {name=MPN
W=5.0
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 620 0 0 {name=MNX
W=0.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 740 0 0 {name=RX
L=172.53
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 740 760 0 0 {name=MB2
W=8
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 100 0 0 {name=MPX
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 2400 300 0 0 {name=RCM1
L=433.54
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2660 300 0 1 {name=RCM2
L=433.54
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2860 650 0 0 {name=MCT
W=12.8
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 500 0 0 {name=MCM1
W=4
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3020 500 0 1 {name=MCM2
W=4
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 100 0 0 {name=MCL1
W=25.6
L=16
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3020 100 0 1 {name=MCL2
W=25.6
L=16
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/diode.sym} 960 530 2 0 {name=DUP1
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
C {sky130_fd_pr/diode.sym} 960 640 2 0 {name=DUP2
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1040 600 0 0 {name=DWP
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=MIP
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/diode.sym} 2220 530 2 0 {name=DUN1
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
C {sky130_fd_pr/diode.sym} 2220 640 2 0 {name=DUN2
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
C {sky130_fd_pr/diode.sym} 2140 600 0 0 {name=DWN
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 600 0 1 {name=MIN
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 520 0 0 {name=CREF
model=cap_mim_m3_1
W=49.8
L=49.8
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 3220 260 0 1 {name=l1 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 3220 320 0 1 {name=l2 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 920 820 0 1 {name=l3 sig_type=std_logic lab=INIT}
T {bias input diode, 5 uA, large for flicker} 20 820 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 760 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {5 uA into the PMOS bias diode} 200 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 760 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 760 0 0 {name=l6 sig_type=std_logic lab=IB}
T {tail reference, 1/28 of the tail} 200 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 100 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 400 0 0 {name=l8 sig_type=std_logic lab=PBIAS}
T {5 uA into the sink replica} 380 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 100 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 100 0 0 {name=l10 sig_type=std_logic lab=PBIAS}
T {sink replica, 1/17} 360 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 620 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 400 0 0 {name=l12 sig_type=std_logic lab=NBIAS}
T {replica degeneration, 17 x RD} 360 800 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 740 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {5 uA for NCAS} 540 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 100 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 100 0 0 {name=l15 sig_type=std_logic lab=PBIAS}
T {weak diode, NCAS above the fold} 540 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 620 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 400 0 0 {name=l17 sig_type=std_logic lab=NCAS}
T {tracks the RD drop} 540 800 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 740 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {5 uA for PCAS} 700 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 760 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 760 0 0 {name=l20 sig_type=std_logic lab=IB}
T {weak diode, PCAS below the loads} 700 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 100 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 400 0 0 {name=l22 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} 440 650 0 0 {name=l23 sig_type=std_logic lab=DS}
C {devices/lab_pin.sym} 600 650 0 0 {name=l24 sig_type=std_logic lab=XS}
T {clamp to VSS, two pd2nw halve g0; upper well at MUP} 880 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 585 0 0 {name=l25 sig_type=std_logic lab=MUP}
T {clamp from VSS, one junction: the pw2nd anode is the substrate} 900 730 0 0 0.2 0.2 {}
T {power-up clamp, long for low leakage} 1060 760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l27 sig_type=std_logic lab=INIT}
T {PMOS load, 5 x CMFB diode, lvt for CMFB headroom} 1080 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l29 sig_type=std_logic lab=PCMFB}
T {PMOS cascode, lvt to keep PCAS above MB2's saturation} 1080 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 300 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l31 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l32 sig_type=std_logic lab=LP}
T {NMOS cascode, 18 uA} 1140 525 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 560 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 560 0 0 {name=l34 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1260 380 0 1 {name=l35 sig_type=std_logic lab=OUTN}
T {folding sink, 85 uA, large area for flicker} 1140 715 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 650 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l37 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l38 sig_type=std_logic lab=FP}
T {sink degeneration, wide for matching} 1140 835 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 760 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 705 0 1 {name=l40 sig_type=std_logic lab=DP}
T {pair tail, 140 uA} 1620 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 100 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1560 100 0 0 {name=l42 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1650 160 0 0 {name=l43 sig_type=std_logic lab=TAIL}
T {degeneration, 2 x 2 units for matching} 1300 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 210 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 300 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 255 0 0 {name=l46 sig_type=std_logic lab=SPA}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 255 0 1 {name=l49 sig_type=std_logic lab=SPC}
C {devices/lab_pin.sym} 1680 210 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 255 0 0 {name=l52 sig_type=std_logic lab=SNC}
C {devices/lab_pin.sym} 1800 210 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 300 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 255 0 1 {name=l55 sig_type=std_logic lab=SNA}
C {devices/lab_pin.sym} 1460 370 0 0 {name=l56 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1740 370 0 1 {name=l57 sig_type=std_logic lab=SN}
T {lvt pair, 70 uA, well at VDD; regular pfet runs out of source headroom} 1300 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 440 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l59 sig_type=std_logic lab=VDD}
T {MP2, MN2 and the N side mirror the P side} 1640 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 100 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 100 0 1 {name=l61 sig_type=std_logic lab=PCMFB}
C {devices/lab_pin.sym} 1940 300 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 300 0 1 {name=l63 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l64 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1940 560 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 560 0 1 {name=l66 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1940 380 0 0 {name=l67 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1940 650 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 650 0 1 {name=l69 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1940 600 0 0 {name=l70 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1960 760 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 705 0 0 {name=l72 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 600 0 1 {name=l74 sig_type=std_logic lab=INIT}
C {devices/lab_pin.sym} 2220 585 0 1 {name=l75 sig_type=std_logic lab=MUN}
T {5 pF, equals the capsule} 2340 520 0 0 0.2 0.2 {}
T {CM sense, light load on the summing node} 2440 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 300 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l78 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2660 270 0 1 {name=l79 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2560 380 0 0 {name=l80 sig_type=std_logic lab=CMS}
T {CMFB diode, dumps} 2660 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2760 100 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {CMFB pair, lvt for tail headroom} 2640 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2760 500 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2760 300 0 1 {name=l83 sig_type=std_logic lab=CMD}
T {CMFB diode, mirrors into the loads} 3060 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 100 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3000 500 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3000 300 0 1 {name=l86 sig_type=std_logic lab=PCMFB}
T {CMFB tail, 8 uA} 2820 710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2880 650 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2850 580 0 0 {name=l88 sig_type=std_logic lab=CMT}
C {devices/lab_pin.sym} 2840 650 0 0 {name=l89 sig_type=std_logic lab=IB}
N 3260 260 3220 260 {lab=OUTP}
N 3260 320 3220 320 {lab=OUTN}
N 880 820 920 820 {lab=INIT}
N 120 620 120 700 {lab=IB}
N 120 700 120 730 {lab=IB}
N 80 760 80 700 {lab=IB}
N 80 700 120 700 {lab=IB}
N 120 790 120 900 {lab=VSS}
N 280 790 280 900 {lab=VSS}
N 280 0 280 70 {lab=VDD}
N 280 130 280 180 {lab=PBIAS}
N 280 180 280 400 {lab=PBIAS}
N 280 400 280 730 {lab=PBIAS}
N 240 100 240 180 {lab=PBIAS}
N 240 180 280 180 {lab=PBIAS}
N 440 0 440 70 {lab=VDD}
N 440 130 440 400 {lab=NBIAS}
N 440 400 440 560 {lab=NBIAS}
N 440 560 440 590 {lab=NBIAS}
N 400 620 400 560 {lab=NBIAS}
N 400 560 440 560 {lab=NBIAS}
N 440 650 440 710 {lab=DS}
N 440 770 440 900 {lab=VSS}
N 600 0 600 70 {lab=VDD}
N 600 130 600 400 {lab=NCAS}
N 600 400 600 560 {lab=NCAS}
N 600 560 600 590 {lab=NCAS}
N 560 620 560 560 {lab=NCAS}
N 560 560 600 560 {lab=NCAS}
N 600 650 600 710 {lab=XS}
N 600 770 600 900 {lab=VSS}
N 760 790 760 900 {lab=VSS}
N 760 0 760 70 {lab=VDD}
N 760 130 760 180 {lab=PCAS}
N 760 180 760 400 {lab=PCAS}
N 760 400 760 730 {lab=PCAS}
N 720 100 720 180 {lab=PCAS}
N 720 180 760 180 {lab=PCAS}
N 880 440 960 440 {lab=INP}
N 960 440 1040 440 {lab=INP}
N 1040 440 1120 440 {lab=INP}
N 1120 440 1380 440 {lab=INP}
N 960 440 960 500 {lab=INP}
N 960 560 960 585 {lab=MUP}
N 960 585 960 610 {lab=MUP}
N 960 670 960 900 {lab=VSS}
N 1040 440 1040 570 {lab=INP}
N 1040 630 1040 900 {lab=VSS}
N 1120 440 1120 570 {lab=INP}
N 1120 630 1120 900 {lab=VSS}
N 1260 0 1260 70 {lab=VDD}
N 1260 130 1260 200 {lab=LP}
N 1260 200 1260 270 {lab=LP}
N 1260 330 1260 380 {lab=OUTN}
N 1260 380 1260 530 {lab=OUTN}
N 1260 590 1260 600 {lab=FP}
N 1260 600 1260 620 {lab=FP}
N 1260 680 1260 705 {lab=DP}
N 1260 705 1260 730 {lab=DP}
N 1260 790 1260 900 {lab=VSS}
N 1600 0 1600 70 {lab=VDD}
N 1600 130 1600 160 {lab=TAIL}
N 1420 160 1500 160 {lab=TAIL}
N 1500 160 1600 160 {lab=TAIL}
N 1600 160 1650 160 {lab=TAIL}
N 1650 160 1700 160 {lab=TAIL}
N 1700 160 1780 160 {lab=TAIL}
N 1420 160 1420 180 {lab=TAIL}
N 1420 240 1420 255 {lab=SPA}
N 1420 255 1420 270 {lab=SPA}
N 1500 160 1500 180 {lab=TAIL}
N 1500 240 1500 255 {lab=SPC}
N 1500 255 1500 270 {lab=SPC}
N 1700 160 1700 180 {lab=TAIL}
N 1700 240 1700 255 {lab=SNC}
N 1700 255 1700 270 {lab=SNC}
N 1780 160 1780 180 {lab=TAIL}
N 1780 240 1780 255 {lab=SNA}
N 1780 255 1780 270 {lab=SNA}
N 1420 330 1420 370 {lab=SP}
N 1420 370 1460 370 {lab=SP}
N 1460 370 1500 370 {lab=SP}
N 1500 370 1500 330 {lab=SP}
N 1700 330 1700 370 {lab=SN}
N 1700 370 1740 370 {lab=SN}
N 1740 370 1780 370 {lab=SN}
N 1780 370 1780 330 {lab=SN}
N 1420 370 1420 410 {lab=SP}
N 1420 470 1420 600 {lab=FP}
N 1420 600 1260 600 {lab=FP}
N 1780 370 1780 410 {lab=SN}
N 1940 0 1940 70 {lab=VDD}
N 1940 130 1940 200 {lab=LN}
N 1940 200 1940 270 {lab=LN}
N 1940 330 1940 380 {lab=OUTP}
N 1940 380 1940 530 {lab=OUTP}
N 1940 590 1940 600 {lab=FN}
N 1940 600 1940 620 {lab=FN}
N 1780 470 1780 600 {lab=FN}
N 1780 600 1940 600 {lab=FN}
N 1940 680 1940 705 {lab=DN}
N 1940 705 1940 730 {lab=DN}
N 1940 790 1940 900 {lab=VSS}
N 1820 440 2060 440 {lab=INN}
N 2060 440 2140 440 {lab=INN}
N 2140 440 2220 440 {lab=INN}
N 2220 440 2320 440 {lab=INN}
N 2320 440 2400 440 {lab=INN}
N 2060 440 2060 570 {lab=INN}
N 2060 630 2060 900 {lab=VSS}
N 2140 440 2140 570 {lab=INN}
N 2140 630 2140 900 {lab=VSS}
N 2220 440 2220 500 {lab=INN}
N 2220 560 2220 585 {lab=MUN}
N 2220 585 2220 610 {lab=MUN}
N 2220 670 2220 900 {lab=VSS}
N 2320 440 2320 490 {lab=INN}
N 2320 550 2320 900 {lab=VSS}
N 2400 330 2400 380 {lab=CMS}
N 2400 380 2560 380 {lab=CMS}
N 2560 380 2660 380 {lab=CMS}
N 2660 380 2660 330 {lab=CMS}
N 2760 0 2760 70 {lab=VDD}
N 2720 100 2720 180 {lab=CMD}
N 2720 180 2760 180 {lab=CMD}
N 2760 130 2760 180 {lab=CMD}
N 2760 180 2760 300 {lab=CMD}
N 2760 300 2760 470 {lab=CMD}
N 2660 380 2680 380 {lab=CMS}
N 2680 380 2680 500 {lab=CMS}
N 2680 500 2720 500 {lab=CMS}
N 3000 0 3000 70 {lab=VDD}
N 3040 100 3040 180 {lab=PCMFB}
N 3040 180 3000 180 {lab=PCMFB}
N 3000 130 3000 180 {lab=PCMFB}
N 3000 180 3000 300 {lab=PCMFB}
N 3000 300 3000 470 {lab=PCMFB}
N 3160 500 3040 500 {lab=VCM}
N 2760 530 2760 580 {lab=CMT}
N 2760 580 2820 580 {lab=CMT}
N 2820 580 2850 580 {lab=CMT}
N 2850 580 3000 580 {lab=CMT}
N 3000 580 3000 530 {lab=CMT}
N 2880 580 2880 620 {lab=CMT}
N 2880 680 2880 900 {lab=VSS}
N 40 0 120 0 {lab=VDD}
N 120 0 280 0 {lab=VDD}
N 280 0 440 0 {lab=VDD}
N 440 0 600 0 {lab=VDD}
N 600 0 760 0 {lab=VDD}
N 760 0 1260 0 {lab=VDD}
N 1260 0 1600 0 {lab=VDD}
N 1600 0 1940 0 {lab=VDD}
N 1940 0 2760 0 {lab=VDD}
N 2760 0 3000 0 {lab=VDD}
N 40 900 120 900 {lab=VSS}
N 120 900 280 900 {lab=VSS}
N 280 900 440 900 {lab=VSS}
N 440 900 600 900 {lab=VSS}
N 600 900 760 900 {lab=VSS}
N 760 900 960 900 {lab=VSS}
N 960 900 1040 900 {lab=VSS}
N 1040 900 1120 900 {lab=VSS}
N 1120 900 1260 900 {lab=VSS}
N 1260 900 1940 900 {lab=VSS}
N 1940 900 2060 900 {lab=VSS}
N 2060 900 2140 900 {lab=VSS}
N 2140 900 2220 900 {lab=VSS}
N 2220 900 2320 900 {lab=VSS}
N 2320 900 2820 900 {lab=VSS}
N 2820 900 2880 900 {lab=VSS}
