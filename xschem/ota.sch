v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: PMOS-input folded cascode, switched-capacitor CMFB} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 0 90 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 0 120 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} 0 150 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} 0 180 0 0 {name=p7 lab=SENSEP}
C {devices/ipin.sym} 0 210 0 0 {name=p8 lab=SENSEN}
C {devices/ipin.sym} 0 240 0 0 {name=p9 lab=VCM}
C {devices/ipin.sym} 0 270 0 0 {name=p10 lab=IB}
C {devices/ipin.sym} 0 300 0 0 {name=p11 lab=PH1}
C {devices/ipin.sym} 0 330 0 0 {name=p12 lab=PH1B}
C {devices/ipin.sym} 0 360 0 0 {name=p13 lab=PH2}
C {devices/ipin.sym} 0 390 0 0 {name=p14 lab=PH2B}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNB
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {5 uA input diode, long L for matching} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN1
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 700 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 740 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {1:1 copy, feeds the PMOS diode} 660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=MN2
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l9 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l10 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {half copy for the PMOS cascode bias} 1080 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MPB
L=0.5
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {half of a top source, 5 uA} 1500 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 0 0 0 {name=MPC
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l17 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l18 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {narrow diode sets top source Vds near 0.18 V} 1920 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP3
L=0.5
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l21 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {quarter source, NMOS cascode bias} 2340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MNC
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 230 0 0 {name=l25 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 280 260 0 0 {name=l26 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 320 290 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {narrow diode sets sink Vds} 240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=MP4
L=0.5
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 290 0 0 {name=l29 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 700 260 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 740 230 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 260 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {half source, CMFB reference branch} 660 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 260 0 0 {name=MNR
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l33 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1120 260 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1160 290 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 260 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {quarter of a sink at sink density} 1080 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 260 0 0 {name=MPT
L=0.5
W=48
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l37 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {tail, twice a top source} 1500 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 260 0 0 {name=M1
L=0.5
W=30
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 290 0 0 {name=l41 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1960 260 0 0 {name=l42 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l43 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2000 260 0 0 {name=l44 sig_type=std_logic lab=TAIL}
T {weak inversion for gm per uA, large area for flicker noise} 1920 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 260 0 0 {name=M2
L=0.5
W=30
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 290 0 0 {name=l45 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l46 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l47 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2420 260 0 0 {name=l48 sig_type=std_logic lab=TAIL}
T {matches M1} 2340 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MNSP
L=1
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 490 0 0 {name=l49 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 280 520 0 0 {name=l50 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 320 550 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 520 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {sink under CMFB control, tail/2 plus branch} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=MNSN
L=1
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 490 0 0 {name=l53 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 700 520 0 0 {name=l54 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 740 550 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 520 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {matches MNSP} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 520 0 0 {name=MNCP
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 490 0 0 {name=l57 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l58 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1160 550 0 0 {name=l59 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1160 520 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {NMOS cascode, low folding-node capacitance} 1080 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=MNCN
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 490 0 0 {name=l61 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l62 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l63 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {matches MNCP} 1500 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 520 0 0 {name=MPSP
L=0.5
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 550 0 0 {name=l65 sig_type=std_logic lab=PCP}
C {devices/lab_pin.sym} 1960 520 0 0 {name=l66 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2000 490 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 520 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {top source, wide for low Vdsat at 1.62 V} 1920 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 520 0 0 {name=MPSN
L=0.5
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 550 0 0 {name=l69 sig_type=std_logic lab=PCN}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l70 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2420 490 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 520 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {matches MPSP} 2340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=MPCP
L=0.5
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 810 0 0 {name=l73 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 280 780 0 0 {name=l74 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 320 750 0 0 {name=l75 sig_type=std_logic lab=PCP}
C {devices/lab_pin.sym} 320 780 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {PMOS cascode, wide for low Vdsat} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 780 0 0 {name=MPCN
L=0.5
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 810 0 0 {name=l77 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 700 780 0 0 {name=l78 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 740 750 0 0 {name=l79 sig_type=std_logic lab=PCN}
C {devices/lab_pin.sym} 740 780 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {matches MPCP} 660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 780 0 0 {name=CCP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 750 0 0 {name=l81 sig_type=std_logic lab=SENSEP}
C {devices/lab_pin.sym} 1140 810 0 0 {name=l82 sig_type=std_logic lab=CMC}
T {sense capacitor, 2 of them against the sink gates} 1080 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 780 0 0 {name=CCN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 750 0 0 {name=l83 sig_type=std_logic lab=SENSEN}
C {devices/lab_pin.sym} 1560 810 0 0 {name=l84 sig_type=std_logic lab=CMC}
T {matches CCP} 1500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 780 0 0 {name=CRP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l85 sig_type=std_logic lab=RAP}
C {devices/lab_pin.sym} 1980 810 0 0 {name=l86 sig_type=std_logic lab=RBP}
T {refresh capacitor, half of CCP} 1920 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 780 0 0 {name=CRN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 750 0 0 {name=l87 sig_type=std_logic lab=RAN}
C {devices/lab_pin.sym} 2400 810 0 0 {name=l88 sig_type=std_logic lab=RBN}
T {matches CRP} 2340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=MSAP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l89 sig_type=std_logic lab=RAP}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l90 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l91 sig_type=std_logic lab=SENSEP}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {PH1 share, NMOS of the gate} 240 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1040 0 0 {name=MSABP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l93 sig_type=std_logic lab=RAP}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l94 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 740 1010 0 0 {name=l95 sig_type=std_logic lab=SENSEP}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {PH1 share, PMOS for the high swing} 660 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1040 0 0 {name=MSBP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1010 0 0 {name=l97 sig_type=std_logic lab=RBP}
C {devices/lab_pin.sym} 1120 1040 0 0 {name=l98 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 1160 1070 0 0 {name=l99 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1160 1040 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {PH1 share, CMC stays below 0.8 V} 1080 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1040 0 0 {name=MRAP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1010 0 0 {name=l101 sig_type=std_logic lab=RAP}
C {devices/lab_pin.sym} 1540 1040 0 0 {name=l102 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1580 1070 0 0 {name=l103 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {PH2 refresh to VCM} 1500 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1040 0 0 {name=MRABP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 1070 0 0 {name=l105 sig_type=std_logic lab=RAP}
C {devices/lab_pin.sym} 1960 1040 0 0 {name=l106 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 2000 1010 0 0 {name=l107 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2000 1040 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {PMOS half of the VCM gate} 1920 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1040 0 0 {name=MRBP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1010 0 0 {name=l109 sig_type=std_logic lab=RBP}
C {devices/lab_pin.sym} 2380 1040 0 0 {name=l110 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 2420 1070 0 0 {name=l111 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2420 1040 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {PH2 refresh to the sink reference} 2340 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MSAN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l113 sig_type=std_logic lab=RAN}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l114 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l115 sig_type=std_logic lab=SENSEN}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {PH1 share, NMOS of the gate} 240 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1300 0 0 {name=MSABN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1330 0 0 {name=l117 sig_type=std_logic lab=RAN}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l118 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 740 1270 0 0 {name=l119 sig_type=std_logic lab=SENSEN}
C {devices/lab_pin.sym} 740 1300 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {PH1 share, PMOS for the high swing} 660 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1300 0 0 {name=MSBN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1270 0 0 {name=l121 sig_type=std_logic lab=RBN}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l122 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 1160 1330 0 0 {name=l123 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1160 1300 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {PH1 share, CMC stays below 0.8 V} 1080 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1300 0 0 {name=MRAN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1270 0 0 {name=l125 sig_type=std_logic lab=RAN}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l126 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1580 1330 0 0 {name=l127 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {PH2 refresh to VCM} 1500 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1300 0 0 {name=MRABN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 1330 0 0 {name=l129 sig_type=std_logic lab=RAN}
C {devices/lab_pin.sym} 1960 1300 0 0 {name=l130 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 2000 1270 0 0 {name=l131 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2000 1300 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {PMOS half of the VCM gate} 1920 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1300 0 0 {name=MRBN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1270 0 0 {name=l133 sig_type=std_logic lab=RBN}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l134 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 2420 1330 0 0 {name=l135 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2420 1300 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {PH2 refresh to the sink reference} 2340 1360 0 0 0.2 0.2 {}
