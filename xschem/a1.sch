v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {A1 two-stage opamp} 0 -260 0 0 0.5 0.5 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MB0
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l101 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 80 100 0 0 {name=l102 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 120 130 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 100 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {bias input diode, 5 uA} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 100 0 0 {name=M1
W=40
L=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 0 {name=l105 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 500 100 0 0 {name=l106 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 540 130 0 0 {name=l107 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 540 100 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {lvt pair, 8 uA, area for flicker} 460 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 100 0 0 {name=M2
W=40
L=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 960 70 0 0 {name=l109 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} 920 100 0 0 {name=l110 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 960 130 0 0 {name=l111 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 960 100 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {lvt pair, 8 uA, area for flicker} 880 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 100 0 0 {name=MT
W=16
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1380 70 0 0 {name=l113 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l114 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 1380 130 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {tail, 4 x branch R, long for ratio accuracy} 1300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 100 0 0 {name=M3
W=16
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l117 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 1760 100 0 0 {name=l118 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 100 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {load, 2 x branch S} 1720 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=M4
W=16
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l121 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l122 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {load, 2 x branch S} 2140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 360 0 0 {name=M5
W=16
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 390 0 0 {name=l125 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 80 360 0 0 {name=l126 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 120 330 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 360 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {output stage, 20 uA, lvt for first-stage headroom} 40 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 360 0 0 {name=M6
W=16
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 390 0 0 {name=l129 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 500 360 0 0 {name=l130 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} 540 330 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 360 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {output stage, 20 uA, lvt for first-stage headroom} 460 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 360 0 0 {name=M7
W=8
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 960 330 0 0 {name=l133 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 920 360 0 0 {name=l134 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 960 390 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 360 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {output sink, 4 x MB0} 880 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 360 0 0 {name=M8
W=8
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l137 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1340 360 0 0 {name=l138 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1380 390 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {output sink, 4 x MB0} 1300 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1780 360 0 0 {name=RZP
L=11.93
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1780 390 0 0 {name=l141 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 1780 330 0 0 {name=l142 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1760 360 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {Miller zero, near 1/gm of M5} 1720 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 360 0 0 {name=RZN
L=11.93
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 390 0 0 {name=l144 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l145 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {Miller zero, near 1/gm of M5} 2140 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 620 0 0 {name=CCP
model=cap_mim_m3_1
W=31
L=31
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 100 590 0 0 {name=l147 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 100 650 0 0 {name=l148 sig_type=std_logic lab=O1N}
T {Miller, sets GBW} 40 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 620 0 0 {name=CCN
model=cap_mim_m3_1
W=31
L=31
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 590 0 0 {name=l149 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 520 650 0 0 {name=l150 sig_type=std_logic lab=O1P}
T {Miller, sets GBW} 460 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 940 620 0 0 {name=RSP
L=3.23
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 940 650 0 0 {name=l151 sig_type=std_logic lab=SENP}
C {devices/lab_pin.sym} 940 590 0 0 {name=l152 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 920 620 0 0 {name=l153 sig_type=std_logic lab=VSS}
T {sense access, negligible pole} 880 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1360 620 0 0 {name=RSN
L=3.23
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 650 0 0 {name=l154 sig_type=std_logic lab=SENN}
C {devices/lab_pin.sym} 1360 590 0 0 {name=l155 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1340 620 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {sense access, negligible pole} 1300 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 620 0 0 {name=MPS
W=8
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1800 650 0 0 {name=l157 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1760 620 0 0 {name=l158 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1800 590 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 620 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {branch S diode} 1720 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 620 0 0 {name=MNS
W=8
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 590 0 0 {name=l161 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 2180 620 0 0 {name=l162 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2220 650 0 0 {name=l163 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 2220 620 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {branch S, degenerated by the triode pair} 2140 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 880 0 0 {name=MTS1
W=1
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 850 0 0 {name=l165 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 80 880 0 0 {name=l166 sig_type=std_logic lab=SENP}
C {devices/lab_pin.sym} 120 910 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 880 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {triode sense} 40 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 880 0 0 {name=MTS2
W=1
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 850 0 0 {name=l169 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 500 880 0 0 {name=l170 sig_type=std_logic lab=SENN}
C {devices/lab_pin.sym} 540 910 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 880 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {triode sense} 460 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 880 0 0 {name=MPR
W=8
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 960 910 0 0 {name=l173 sig_type=std_logic lab=CMR}
C {devices/lab_pin.sym} 920 880 0 0 {name=l174 sig_type=std_logic lab=CMR}
C {devices/lab_pin.sym} 960 850 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 880 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {branch R diode} 880 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 880 0 0 {name=MNR
W=8
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1380 850 0 0 {name=l177 sig_type=std_logic lab=CMR}
C {devices/lab_pin.sym} 1340 880 0 0 {name=l178 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1380 910 0 0 {name=l179 sig_type=std_logic lab=TR}
C {devices/lab_pin.sym} 1380 880 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {branch R, same as branch S} 1300 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 880 0 0 {name=MTR1
W=1
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1800 850 0 0 {name=l181 sig_type=std_logic lab=TR}
C {devices/lab_pin.sym} 1760 880 0 0 {name=l182 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1800 910 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 880 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {triode reference at VCM} 1720 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 880 0 0 {name=MTR2
W=1
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 850 0 0 {name=l185 sig_type=std_logic lab=TR}
C {devices/lab_pin.sym} 2180 880 0 0 {name=l186 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2220 910 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 880 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {triode reference at VCM} 2140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1140 0 0 {name=MPT
W=8
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 1170 0 0 {name=l189 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 80 1140 0 0 {name=l190 sig_type=std_logic lab=CMR}
C {devices/lab_pin.sym} 120 1110 0 0 {name=l191 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1140 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {copies branch R} 40 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1140 0 0 {name=MNT
W=4
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 1110 0 0 {name=l193 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 500 1140 0 0 {name=l194 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1140 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {tail reference diode} 460 1190 0 0 0.2 0.2 {}
