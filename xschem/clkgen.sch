v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=CLK}
C {ipin.sym} -300 120 0 0 {name=p4 lab=Y}
C {opin.sym} -300 160 0 0 {name=p5 lab=PH1}
C {opin.sym} -300 200 0 0 {name=p6 lab=PH1B}
C {opin.sym} -300 240 0 0 {name=p7 lab=PH1E}
C {opin.sym} -300 280 0 0 {name=p8 lab=PH1EB}
C {opin.sym} -300 320 0 0 {name=p9 lab=PH2}
C {opin.sym} -300 360 0 0 {name=p10 lab=PH2B}
C {opin.sym} -300 400 0 0 {name=p11 lab=PH2E}
C {opin.sym} -300 440 0 0 {name=p12 lab=PH2EB}
C {opin.sym} -300 480 0 0 {name=p13 lab=CMP}
C {opin.sym} -300 520 0 0 {name=p14 lab=DP}
C {opin.sym} -300 560 0 0 {name=p15 lab=DPB}
C {opin.sym} -300 600 0 0 {name=p16 lab=DN}
C {opin.sym} -300 640 0 0 {name=p17 lab=DNB}
T {Non-overlapping clock phases} -300 -120 0 0 0.4 0.4 {}
C {sky130_stdcells/clkbuf_1.sym} 0 0 0 0 {name=xckbuf VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=CK}
T {input buffer, one load} 90 30 0 0 0.25 0.25 {}
C {sky130_stdcells/clkinv_1.sym} 0 120 0 0 {name=xckinv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 120 0 0 {name=l3 sig_type=std_logic lab=CK}
C {lab_pin.sym} 40 120 0 0 {name=l4 sig_type=std_logic lab=CKB}
T {complement for phase 1 gate} 90 150 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_1.sym} 0 240 0 0 {name=xnor1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 220 0 0 {name=l5 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -60 260 0 0 {name=l6 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 60 240 0 0 {name=l7 sig_type=std_logic lab=G1_0}
T {cross-coupled gate, waits for PH2 low} 90 270 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_4.sym} 0 2280 0 0 {name=xe1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 2280 0 0 {name=l40 sig_type=std_logic lab=G1_13}
C {lab_pin.sym} 40 2280 0 0 {name=l41 sig_type=std_logic lab=PH1E}
T {drives bottom-plate switches of Cs1 and Cs2} 90 2310 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_4.sym} 0 2400 0 0 {name=xeb1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 2400 0 0 {name=l42 sig_type=std_logic lab=G1_13}
C {lab_pin.sym} 40 2400 0 0 {name=l43 sig_type=std_logic lab=PH1EB}
T {complement of early phase} 90 2430 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_4.sym} 520 0 0 0 {name=xp1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 480 0 0 0 {name=l44 sig_type=std_logic lab=L1}
C {lab_pin.sym} 560 0 0 0 {name=l45 sig_type=std_logic lab=PH1}
T {drives top-plate gates of both integrators} 610 30 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_4.sym} 520 120 0 0 {name=xpb1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 480 120 0 0 {name=l46 sig_type=std_logic lab=L1}
C {lab_pin.sym} 560 120 0 0 {name=l47 sig_type=std_logic lab=PH1B}
T {complement for transmission gates} 610 150 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_1.sym} 520 240 0 0 {name=xnor2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 220 0 0 {name=l48 sig_type=std_logic lab=CK}
C {lab_pin.sym} 460 260 0 0 {name=l49 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 580 240 0 0 {name=l50 sig_type=std_logic lab=G2_0}
T {cross-coupled gate, waits for PH1 low} 610 270 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_4.sym} 520 2280 0 0 {name=xe2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 480 2280 0 0 {name=l83 sig_type=std_logic lab=G2_13}
C {lab_pin.sym} 560 2280 0 0 {name=l84 sig_type=std_logic lab=PH2E}
T {drives bottom-plate switches of Cs1 and Cs2} 610 2310 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_4.sym} 520 2400 0 0 {name=xeb2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 480 2400 0 0 {name=l85 sig_type=std_logic lab=G2_13}
C {lab_pin.sym} 560 2400 0 0 {name=l86 sig_type=std_logic lab=PH2EB}
T {complement of early phase} 610 2430 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_4.sym} 1040 0 0 0 {name=xp2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1000 0 0 0 {name=l87 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1080 0 0 0 {name=l88 sig_type=std_logic lab=PH2}
T {drives top-plate gates of both integrators} 1130 30 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_4.sym} 1040 120 0 0 {name=xpb2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1000 120 0 0 {name=l89 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1080 120 0 0 {name=l90 sig_type=std_logic lab=PH2B}
T {complement for transmission gates} 1130 150 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_2.sym} 1040 240 0 0 {name=xcmp VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1000 240 0 0 {name=l91 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1080 240 0 0 {name=l92 sig_type=std_logic lab=CMP}
T {comparator strobe, rises with PH1} 1130 270 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 1040 360 0 0 {name=xl2n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1000 360 0 0 {name=l93 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1080 360 0 0 {name=l94 sig_type=std_logic lab=L2N}
T {inverted late phase 2 for DN} 1130 390 0 0 0.25 0.25 {}
C {sky130_stdcells/and2_2.sym} 1040 480 0 0 {name=xdp VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 980 460 0 0 {name=l95 sig_type=std_logic lab=L2}
C {lab_pin.sym} 980 500 0 0 {name=l96 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1100 480 0 0 {name=l97 sig_type=std_logic lab=DP}
T {DAC gate PH2 and Y} 1130 510 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_2.sym} 1040 600 0 0 {name=xdpb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 980 580 0 0 {name=l98 sig_type=std_logic lab=L2}
C {lab_pin.sym} 980 620 0 0 {name=l99 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1100 600 0 0 {name=l100 sig_type=std_logic lab=DPB}
T {DAC gate complement} 1130 630 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_2.sym} 1040 720 0 0 {name=xdn VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 980 700 0 0 {name=l101 sig_type=std_logic lab=L2N}
C {lab_pin.sym} 980 740 0 0 {name=l102 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1100 720 0 0 {name=l103 sig_type=std_logic lab=DN}
T {DAC gate PH2 and not Y} 1130 750 0 0 0.25 0.25 {}
C {sky130_stdcells/or2_2.sym} 1040 840 0 0 {name=xdnb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 980 820 0 0 {name=l104 sig_type=std_logic lab=L2N}
C {lab_pin.sym} 980 860 0 0 {name=l105 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1100 840 0 0 {name=l106 sig_type=std_logic lab=DNB}
T {DAC gate complement} 1130 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 1000 0 0 {name=Rgap1
L=27.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -400 970 0 0 {name=lr1a sig_type=std_logic lab=G1_0}
C {lab_pin.sym} -400 1030 0 0 {name=lr1b sig_type=std_logic lab=G1_13_RC}
C {lab_pin.sym} -420 1000 0 0 {name=lr1c sig_type=std_logic lab=VSS}
T {gap delay, 30 kohm} -360 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 1000 0 0 {name=Cgap1
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X}
C {lab_pin.sym} -200 970 0 0 {name=lc1a sig_type=std_logic lab=G1_13_RC}
C {lab_pin.sym} -200 1030 0 0 {name=lc1b sig_type=std_logic lab=VSS}
T {with 0.2 pF: 4 ns, 3 ns or more at ff_cold} -160 1030 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_1.sym} 20 1000 0 0 {name=xgap1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -20 1000 0 0 {name=lb1a sig_type=std_logic lab=G1_13_RC}
C {lab_pin.sym} 60 1000 0 0 {name=lb1b sig_type=std_logic lab=G1_13}
T {restores the edge} 110 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 1200 0 0 {name=Rlead1
L=9.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -400 1170 0 0 {name=lr2a sig_type=std_logic lab=G1_13}
C {lab_pin.sym} -400 1230 0 0 {name=lr2b sig_type=std_logic lab=L1_RC}
C {lab_pin.sym} -420 1200 0 0 {name=lr2c sig_type=std_logic lab=VSS}
T {lead delay, 10 kohm} -360 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 1200 0 0 {name=Clead1
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} -200 1170 0 0 {name=lc2a sig_type=std_logic lab=L1_RC}
C {lab_pin.sym} -200 1230 0 0 {name=lc2b sig_type=std_logic lab=VSS}
T {with 0.1 pF: PH1E falls about 1 ns ahead of PH1} -160 1230 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_1.sym} 20 1200 0 0 {name=xlead1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -20 1200 0 0 {name=lb2a sig_type=std_logic lab=L1_RC}
C {lab_pin.sym} 60 1200 0 0 {name=lb2b sig_type=std_logic lab=L1}
T {restores the edge} 110 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 1400 0 0 {name=Rgap2
L=27.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -400 1370 0 0 {name=lr3a sig_type=std_logic lab=G2_0}
C {lab_pin.sym} -400 1430 0 0 {name=lr3b sig_type=std_logic lab=G2_13_RC}
C {lab_pin.sym} -420 1400 0 0 {name=lr3c sig_type=std_logic lab=VSS}
T {gap delay, 30 kohm} -360 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 1400 0 0 {name=Cgap2
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X}
C {lab_pin.sym} -200 1370 0 0 {name=lc3a sig_type=std_logic lab=G2_13_RC}
C {lab_pin.sym} -200 1430 0 0 {name=lc3b sig_type=std_logic lab=VSS}
T {with 0.2 pF: 4 ns, 3 ns or more at ff_cold} -160 1430 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_1.sym} 20 1400 0 0 {name=xgap2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -20 1400 0 0 {name=lb3a sig_type=std_logic lab=G2_13_RC}
C {lab_pin.sym} 60 1400 0 0 {name=lb3b sig_type=std_logic lab=G2_13}
T {restores the edge} 110 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 1600 0 0 {name=Rlead2
L=9.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -400 1570 0 0 {name=lr4a sig_type=std_logic lab=G2_13}
C {lab_pin.sym} -400 1630 0 0 {name=lr4b sig_type=std_logic lab=L2_RC}
C {lab_pin.sym} -420 1600 0 0 {name=lr4c sig_type=std_logic lab=VSS}
T {lead delay, 10 kohm} -360 1630 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 1600 0 0 {name=Clead2
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_pin.sym} -200 1570 0 0 {name=lc4a sig_type=std_logic lab=L2_RC}
C {lab_pin.sym} -200 1630 0 0 {name=lc4b sig_type=std_logic lab=VSS}
T {with 0.1 pF: PH2E falls about 1 ns ahead of PH2} -160 1630 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_1.sym} 20 1600 0 0 {name=xlead2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -20 1600 0 0 {name=lb4a sig_type=std_logic lab=L2_RC}
C {lab_pin.sym} 60 1600 0 0 {name=lb4b sig_type=std_logic lab=L2}
T {restores the edge} 110 1630 0 0 0.25 0.25 {}
