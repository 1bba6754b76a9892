v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {G1 transconductor} 0 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -140 0 0 {name=p1 lab=VDD}
N 0 -140 0 -100 {lab=VDD}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 160 -140 0 0 {name=p2 lab=VSS}
N 160 -140 160 -100 {lab=VSS}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 320 -140 0 0 {name=p3 lab=INP}
N 320 -140 320 -100 {lab=INP}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l3 sig_type=std_logic lab=INP}
C {devices/ipin.sym} 480 -140 0 0 {name=p4 lab=INN}
N 480 -140 480 -100 {lab=INN}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l4 sig_type=std_logic lab=INN}
C {devices/opin.sym} 640 -140 0 0 {name=p5 lab=OUTP}
N 640 -140 640 -100 {lab=OUTP}
C {devices/lab_pin.sym} 640 -100 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {devices/opin.sym} 800 -140 0 0 {name=p6 lab=OUTN}
N 800 -140 800 -100 {lab=OUTN}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l6 sig_type=std_logic lab=OUTN}
C {devices/ipin.sym} 960 -140 0 0 {name=p7 lab=VCM}
N 960 -140 960 -100 {lab=VCM}
C {devices/lab_pin.sym} 960 -100 0 0 {name=l7 sig_type=std_logic lab=VCM}
C {devices/ipin.sym} 1120 -140 0 0 {name=p8 lab=IB}
N 1120 -140 1120 -100 {lab=IB}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l8 sig_type=std_logic lab=IB}
C {devices/ipin.sym} 1280 -140 0 0 {name=p9 lab=INIT}
N 1280 -140 1280 -100 {lab=INIT}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l9 sig_type=std_logic lab=INIT}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MB0
W=8
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l101 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 80 100 0 0 {name=l102 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 120 130 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 100 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {bias input diode, 5 uA, large for flicker} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=MB1
W=8
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 0 {name=l105 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 500 100 0 0 {name=l106 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 540 130 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 100 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {5 uA into the PMOS bias diode} 460 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 100 0 0 {name=MPB
W=5.0
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 960 130 0 0 {name=l109 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 920 100 0 0 {name=l110 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 960 70 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 100 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {tail reference, 1/28 of the tail} 880 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 100 0 0 {name=MTAIL
W=140
L=2
nf=14
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1380 130 0 0 {name=l113 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l114 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1380 70 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {pair tail, 140 uA} 1300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 100 0 0 {name=MP1
W=336
L=4
nf=24
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l117 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1760 100 0 0 {name=l118 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l119 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1800 100 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {lvt pair, 70 uA, well at VDD; regular pfet runs out of source headroom} 1720 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 100 0 0 {name=MP2
W=336
L=4
nf=24
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l121 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l122 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l123 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {lvt pair, 70 uA, well at VDD; regular pfet runs out of source headroom} 2140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 360 0 0 {name=RSPA
L=11.93
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 390 0 0 {name=l125 sig_type=std_logic lab=SPA}
C {devices/lab_pin.sym} 100 330 0 0 {name=l126 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 80 360 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {degeneration, 2 x 2 units for matching} 40 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 360 0 0 {name=RSPB
L=11.93
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 390 0 0 {name=l128 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 520 330 0 0 {name=l129 sig_type=std_logic lab=SPA}
C {devices/lab_pin.sym} 500 360 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {degeneration, 2 x 2 units for matching} 460 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 940 360 0 0 {name=RSPC
L=11.93
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 940 390 0 0 {name=l131 sig_type=std_logic lab=SPC}
C {devices/lab_pin.sym} 940 330 0 0 {name=l132 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 920 360 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {degeneration, 2 x 2 units for matching} 880 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1360 360 0 0 {name=RSPD
L=11.93
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 390 0 0 {name=l134 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1360 330 0 0 {name=l135 sig_type=std_logic lab=SPC}
C {devices/lab_pin.sym} 1340 360 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {degeneration, 2 x 2 units for matching} 1300 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1780 360 0 0 {name=RSNA
L=11.93
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1780 390 0 0 {name=l137 sig_type=std_logic lab=SNA}
C {devices/lab_pin.sym} 1780 330 0 0 {name=l138 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1760 360 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {degeneration, 2 x 2 units for matching} 1720 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 360 0 0 {name=RSNB
L=11.93
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 390 0 0 {name=l140 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l141 sig_type=std_logic lab=SNA}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {degeneration, 2 x 2 units for matching} 2140 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 620 0 0 {name=RSNC
L=11.93
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 650 0 0 {name=l143 sig_type=std_logic lab=SNC}
C {devices/lab_pin.sym} 100 590 0 0 {name=l144 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 80 620 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {degeneration, 2 x 2 units for matching} 40 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 620 0 0 {name=RSND
L=11.93
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 650 0 0 {name=l146 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 520 590 0 0 {name=l147 sig_type=std_logic lab=SNC}
C {devices/lab_pin.sym} 500 620 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {degeneration, 2 x 2 units for matching} 460 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 620 0 0 {name=MN1
W=408
L=12
nf=24
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 960 590 0 0 {name=l149 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 920 620 0 0 {name=l150 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 960 650 0 0 {name=l151 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 960 620 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {folding sink, 85 uA, large area for flicker} 880 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 620 0 0 {name=MN2
W=408
L=12
nf=24
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1380 590 0 0 {name=l153 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1340 620 0 0 {name=l154 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1380 650 0 0 {name=l155 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1380 620 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {folding sink, 85 uA, large area for flicker} 1300 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1780 620 0 0 {name=RD1
L=40.4
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 590 0 0 {name=l158 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1760 620 0 0 {name=l159 sig_type=std_logic lab=VSS}
T {sink degeneration, wide for matching} 1720 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2200 620 0 0 {name=RD2
L=40.4
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 650 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2200 590 0 0 {name=l161 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 2180 620 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {sink degeneration, wide for matching} 2140 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 880 0 0 {name=MPS
W=5.0
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 910 0 0 {name=l163 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 80 880 0 0 {name=l164 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 120 850 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 880 0 0 {name=l166 sig_type=std_logic lab=VDD}
T {5 uA into the sink replica} 40 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 880 0 0 {name=MNS
W=24.0
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 850 0 0 {name=l167 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 500 880 0 0 {name=l168 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 540 910 0 0 {name=l169 sig_type=std_logic lab=DS}
C {devices/lab_pin.sym} 540 880 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {sink replica, 1/17} 460 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 940 880 0 0 {name=RDS
L=172.53
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 940 910 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 850 0 0 {name=l172 sig_type=std_logic lab=DS}
C {devices/lab_pin.sym} 920 880 0 0 {name=l173 sig_type=std_logic lab=VSS}
T {replica degeneration, 17 x RD} 880 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 880 0 0 {name=MC1
W=8
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1380 850 0 0 {name=l174 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1340 880 0 0 {name=l175 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1380 910 0 0 {name=l176 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1380 880 0 0 {name=l177 sig_type=std_logic lab=VSS}
T {NMOS cascode, 18 uA} 1300 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 880 0 0 {name=MC2
W=8
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1800 850 0 0 {name=l178 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1760 880 0 0 {name=l179 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1800 910 0 0 {name=l180 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1800 880 0 0 {name=l181 sig_type=std_logic lab=VSS}
T {NMOS cascode, 18 uA} 1720 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 880 0 0 {name=MPC1
W=16
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2220 910 0 0 {name=l182 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2180 880 0 0 {name=l183 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} 2220 850 0 0 {name=l184 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 2220 880 0 0 {name=l185 sig_type=std_logic lab=VDD}
T {PMOS cascode, lvt to keep PCAS above MB2's saturation} 2140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1140 0 0 {name=MPC2
W=16
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 1170 0 0 {name=l186 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 80 1140 0 0 {name=l187 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} 120 1110 0 0 {name=l188 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 120 1140 0 0 {name=l189 sig_type=std_logic lab=VDD}
T {PMOS cascode, lvt to keep PCAS above MB2's saturation} 40 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1140 0 0 {name=ML1
W=128
L=16
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l190 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 500 1140 0 0 {name=l191 sig_type=std_logic lab=PCMFB}
C {devices/lab_pin.sym} 540 1110 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1140 0 0 {name=l193 sig_type=std_logic lab=VDD}
T {PMOS load, 5 x CMFB diode, lvt for CMFB headroom} 460 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1140 0 0 {name=ML2
W=128
L=16
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 960 1170 0 0 {name=l194 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 920 1140 0 0 {name=l195 sig_type=std_logic lab=PCMFB}
C {devices/lab_pin.sym} 960 1110 0 0 {name=l196 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 1140 0 0 {name=l197 sig_type=std_logic lab=VDD}
T {PMOS load, 5 x CMFB diode, lvt for CMFB headroom} 880 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1140 0 0 {name=MPN
W=5.0
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1380 1170 0 0 {name=l198 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1340 1140 0 0 {name=l199 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1380 1110 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 1140 0 0 {name=l201 sig_type=std_logic lab=VDD}
T {5 uA for NCAS} 1300 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1140 0 0 {name=MNX
W=0.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1800 1110 0 0 {name=l202 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1760 1140 0 0 {name=l203 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l204 sig_type=std_logic lab=XS}
C {devices/lab_pin.sym} 1800 1140 0 0 {name=l205 sig_type=std_logic lab=VSS}
T {weak diode, NCAS above the fold} 1720 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 1140 0 0 {name=RX
L=172.53
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 1170 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2200 1110 0 0 {name=l207 sig_type=std_logic lab=XS}
C {devices/lab_pin.sym} 2180 1140 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {tracks the RD drop} 2140 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=MB2
W=8
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 1370 0 0 {name=l209 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l210 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 120 1430 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1400 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {5 uA for PCAS} 40 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=MPX
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 1430 0 0 {name=l213 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l214 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} 540 1370 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1400 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {weak diode, PCAS below the loads} 460 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 940 1400 0 0 {name=RCM1
L=433.54
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 940 1430 0 0 {name=l217 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 940 1370 0 0 {name=l218 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l219 sig_type=std_logic lab=VSS}
T {CM sense, light load on the summing node} 880 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1360 1400 0 0 {name=RCM2
L=433.54
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 1430 0 0 {name=l220 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 1360 1370 0 0 {name=l221 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1340 1400 0 0 {name=l222 sig_type=std_logic lab=VSS}
T {CM sense, light load on the summing node} 1300 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1400 0 0 {name=MCT
W=12.8
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1800 1370 0 0 {name=l223 sig_type=std_logic lab=CMT}
C {devices/lab_pin.sym} 1760 1400 0 0 {name=l224 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1800 1430 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 1400 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {CMFB tail, 8 uA} 1720 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 1400 0 0 {name=MCM1
W=4
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2220 1370 0 0 {name=l227 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 2180 1400 0 0 {name=l228 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 2220 1430 0 0 {name=l229 sig_type=std_logic lab=CMT}
C {devices/lab_pin.sym} 2220 1400 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {CMFB pair, lvt for tail headroom} 2140 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1660 0 0 {name=MCM2
W=4
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 1630 0 0 {name=l231 sig_type=std_logic lab=PCMFB}
C {devices/lab_pin.sym} 80 1660 0 0 {name=l232 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 120 1690 0 0 {name=l233 sig_type=std_logic lab=CMT}
C {devices/lab_pin.sym} 120 1660 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {CMFB pair, lvt for tail headroom} 40 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1660 0 0 {name=MCL1
W=25.6
L=16
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 1690 0 0 {name=l235 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 500 1660 0 0 {name=l236 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 540 1630 0 0 {name=l237 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1660 0 0 {name=l238 sig_type=std_logic lab=VDD}
T {CMFB diode, dumps} 460 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1660 0 0 {name=MCL2
W=25.6
L=16
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 960 1690 0 0 {name=l239 sig_type=std_logic lab=PCMFB}
C {devices/lab_pin.sym} 920 1660 0 0 {name=l240 sig_type=std_logic lab=PCMFB}
C {devices/lab_pin.sym} 960 1630 0 0 {name=l241 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 1660 0 0 {name=l242 sig_type=std_logic lab=VDD}
T {CMFB diode, mirrors into the loads} 880 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1360 1660 0 0 {name=DUP1
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
C {devices/lab_pin.sym} 1360 1690 0 0 {name=l3972 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1360 1630 0 0 {name=l3973 sig_type=std_logic lab=MUP}
C {sky130_fd_pr/diode.sym} 1360 1790 0 0 {name=DUP2
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
C {devices/lab_pin.sym} 1360 1820 0 0 {name=l3974 sig_type=std_logic lab=MUP}
C {devices/lab_pin.sym} 1360 1760 0 0 {name=l3975 sig_type=std_logic lab=VSS}
T {clamp to VSS, stack of two halves g0; upper well at MUP} 1300 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1780 1660 0 0 {name=DWP1
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
C {devices/lab_pin.sym} 1780 1690 0 0 {name=l3980 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 1630 0 0 {name=l3981 sig_type=std_logic lab=MWP}
C {sky130_fd_pr/diode.sym} 1780 1790 0 0 {name=DWP2
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l3982 sig_type=std_logic lab=MWP}
C {devices/lab_pin.sym} 1780 1760 0 0 {name=l3983 sig_type=std_logic lab=INP}
T {clamp from VSS, stack of two halves g0} 1720 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1660 0 0 {name=MIP
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 1630 0 0 {name=l247 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2180 1660 0 0 {name=l248 sig_type=std_logic lab=INIT}
C {devices/lab_pin.sym} 2220 1690 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 1660 0 0 {name=l250 sig_type=std_logic lab=VSS}
T {power-up clamp, long for low leakage} 2140 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 100 1920 0 0 {name=DUN1
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
C {devices/lab_pin.sym} 100 1950 0 0 {name=l4004 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 100 1890 0 0 {name=l4005 sig_type=std_logic lab=MUN}
C {sky130_fd_pr/diode.sym} 100 2050 0 0 {name=DUN2
model=diode_pd2nw_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
C {devices/lab_pin.sym} 100 2080 0 0 {name=l4006 sig_type=std_logic lab=MUN}
C {devices/lab_pin.sym} 100 2020 0 0 {name=l4007 sig_type=std_logic lab=VSS}
T {clamp to VSS, stack of two halves g0; upper well at MUN} 40 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 520 1920 0 0 {name=DWN1
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
C {devices/lab_pin.sym} 520 1950 0 0 {name=l4012 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 1890 0 0 {name=l4013 sig_type=std_logic lab=MWN}
C {sky130_fd_pr/diode.sym} 520 2050 0 0 {name=DWN2
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X}
C {devices/lab_pin.sym} 520 2080 0 0 {name=l4014 sig_type=std_logic lab=MWN}
C {devices/lab_pin.sym} 520 2020 0 0 {name=l4015 sig_type=std_logic lab=INN}
T {clamp from VSS, stack of two halves g0} 460 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1920 0 0 {name=MIN
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 960 1890 0 0 {name=l255 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 920 1920 0 0 {name=l256 sig_type=std_logic lab=INIT}
C {devices/lab_pin.sym} 960 1950 0 0 {name=l257 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 1920 0 0 {name=l258 sig_type=std_logic lab=VSS}
T {power-up clamp, long for low leakage} 880 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1920 0 0 {name=CREF
model=cap_mim_m3_1
W=49.8
L=49.8
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1360 1890 0 0 {name=l259 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1360 1950 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {5 pF, equals the capsule} 1300 1970 0 0 0.2 0.2 {}
