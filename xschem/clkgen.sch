v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping clock phases} -460 -700 0 0 0.4 0.4 {}
T {Standard cells take VDD and VSS through their supply pins.} -460 -640 0 0 0.25 0.25 {}
C {devices/iopin.sym} -460 -580 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -460 760 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -460 0 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -460 700 0 0 {name=p4 lab=Y}
C {devices/opin.sym} 900 -300 0 0 {name=p5 lab=PH1}
C {devices/opin.sym} 900 -240 0 0 {name=p6 lab=PH1B}
C {devices/opin.sym} 900 -460 0 0 {name=p7 lab=PH1E}
C {devices/opin.sym} 900 -400 0 0 {name=p8 lab=PH1EB}
C {devices/opin.sym} 900 300 0 0 {name=p9 lab=PH2}
C {devices/opin.sym} 900 360 0 0 {name=p10 lab=PH2B}
C {devices/opin.sym} 900 580 0 0 {name=p11 lab=PH2E}
C {devices/opin.sym} 900 520 0 0 {name=p12 lab=PH2EB}
C {devices/opin.sym} 900 -180 0 0 {name=p13 lab=CMP}
C {devices/opin.sym} 1400 200 0 0 {name=p14 lab=DP}
C {devices/opin.sym} 1400 80 0 0 {name=p15 lab=DPB}
C {devices/opin.sym} 1400 620 0 0 {name=p16 lab=DN}
C {devices/opin.sym} 1400 740 0 0 {name=p17 lab=DNB}
N -460 -580 -400 -580 {lab=VDD}
C {devices/lab_pin.sym} -400 -580 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -460 760 -400 760 {lab=VSS}
C {devices/lab_pin.sym} -400 760 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -460 0 -380 0 {lab=CLK}
C {sky130_stdcells/clkbuf_1.sym} -340 0 0 0 {name=xckbuf VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {input buffer, one load} -380 40 0 0 0.25 0.25 {}
N -300 0 -220 0 {lab=CK}
C {devices/lab_pin.sym} -260 0 0 0 {name=l3 sig_type=std_logic lab=CK}
N -220 0 -220 -320 {lab=CK}
N -220 -320 -180 -320 {lab=CK}
N -220 0 -220 280 {lab=CK}
N -220 280 -60 280 {lab=CK}
C {sky130_stdcells/clkinv_1.sym} -140 -320 0 0 {name=xckinv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {complement for phase 1 gate} -200 -380 0 0 0.25 0.25 {}
N -100 -320 -60 -320 {lab=CKB}
C {devices/lab_pin.sym} -80 -320 0 0 {name=l4 sig_type=std_logic lab=CKB}
C {sky130_stdcells/nor2_1.sym} 0 -300 0 0 {name=xnor1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {cross-coupled gate, waits for PH2 low} -60 -390 0 0 0.25 0.25 {}
N -60 -280 -100 -280 {lab=PH2}
C {devices/lab_pin.sym} -100 -280 0 0 {name=l5 sig_type=std_logic lab=PH2}
N 60 -300 110 -300 {lab=G1_0}
C {devices/lab_pin.sym} 85 -300 0 0 {name=l6 sig_type=std_logic lab=G1_0}
C {sky130_fd_pr/res_high_po_0p35.sym} 140 -300 3 0 {name=Rgap1
L=27.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {gap delay, 30 kohm} 90 -360 0 0 0.25 0.25 {}
N 140 -280 140 -240 {lab=VSS}
C {devices/lab_pin.sym} 140 -240 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 170 -300 220 -300 {lab=G1_13_RC}
N 220 -300 270 -300 {lab=G1_13_RC}
C {devices/lab_pin.sym} 245 -300 0 0 {name=l8 sig_type=std_logic lab=G1_13_RC}
N 220 -300 220 -270 {lab=G1_13_RC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -240 0 0 {name=Cgap1
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X}
T {with 0.2 pF: 4 ns, 3 ns or more at ff_cold} 150 -170 0 0 0.25 0.25 {}
N 220 -210 220 -180 {lab=VSS}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_stdcells/buf_1.sym} 310 -300 0 0 {name=xgap1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {restores the edge} 270 -340 0 0 0.25 0.25 {}
N 350 -300 400 -300 {lab=G1_13}
C {devices/lab_pin.sym} 375 -300 0 0 {name=l10 sig_type=std_logic lab=G1_13}
N 400 -300 440 -300 {lab=G1_13}
N 400 -300 400 -400 {lab=G1_13}
N 400 -400 400 -460 {lab=G1_13}
N 400 -460 700 -460 {lab=G1_13}
N 400 -400 700 -400 {lab=G1_13}
C {sky130_stdcells/buf_4.sym} 740 -460 0 0 {name=xe1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {drives bottom-plate switches of Cs1 and Cs2} 990 -470 0 0 0.25 0.25 {}
N 780 -460 900 -460 {lab=PH1E}
C {sky130_stdcells/inv_4.sym} 740 -400 0 0 {name=xeb1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {complement of early phase} 990 -410 0 0 0.25 0.25 {}
N 780 -400 900 -400 {lab=PH1EB}
C {sky130_fd_pr/res_high_po_0p35.sym} 470 -300 3 0 {name=Rlead1
L=9.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {lead delay, 10 kohm} 420 -360 0 0 0.25 0.25 {}
N 470 -280 470 -240 {lab=VSS}
C {devices/lab_pin.sym} 470 -240 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 500 -300 530 -300 {lab=L1_RC}
N 530 -300 560 -300 {lab=L1_RC}
C {devices/lab_pin.sym} 545 -300 0 0 {name=l12 sig_type=std_logic lab=L1_RC}
N 530 -300 530 -270 {lab=L1_RC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 530 -240 0 0 {name=Clead1
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
T {with 0.1 pF: PH1E falls about 1 ns ahead of PH1} 460 -150 0 0 0.25 0.25 {}
N 530 -210 530 -180 {lab=VSS}
C {devices/lab_pin.sym} 530 -180 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_stdcells/buf_1.sym} 600 -300 0 0 {name=xlead1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {restores the edge} 560 -340 0 0 0.25 0.25 {}
N 640 -300 670 -300 {lab=L1}
C {devices/lab_pin.sym} 655 -300 0 0 {name=l14 sig_type=std_logic lab=L1}
N 670 -300 700 -300 {lab=L1}
C {sky130_stdcells/buf_4.sym} 740 -300 0 0 {name=xp1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {drives top-plate gates of both integrators} 990 -310 0 0 0.25 0.25 {}
N 780 -300 900 -300 {lab=PH1}
N 670 -300 670 -240 {lab=L1}
N 670 -240 700 -240 {lab=L1}
C {sky130_stdcells/inv_4.sym} 740 -240 0 0 {name=xpb1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {complement for transmission gates} 990 -250 0 0 0.25 0.25 {}
N 780 -240 900 -240 {lab=PH1B}
N 670 -240 670 -180 {lab=L1}
N 670 -180 700 -180 {lab=L1}
C {sky130_stdcells/buf_2.sym} 740 -180 0 0 {name=xcmp VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {comparator strobe, rises with PH1} 990 -190 0 0 0.25 0.25 {}
N 780 -180 900 -180 {lab=CMP}
C {sky130_stdcells/nor2_1.sym} 0 300 0 0 {name=xnor2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {cross-coupled gate, waits for PH1 low} -60 360 0 0 0.25 0.25 {}
N -60 320 -100 320 {lab=PH1}
C {devices/lab_pin.sym} -100 320 0 0 {name=l15 sig_type=std_logic lab=PH1}
N 60 300 110 300 {lab=G2_0}
C {devices/lab_pin.sym} 85 300 0 0 {name=l16 sig_type=std_logic lab=G2_0}
C {sky130_fd_pr/res_high_po_0p35.sym} 140 300 3 0 {name=Rgap2
L=27.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {gap delay, 30 kohm} 90 240 0 0 0.25 0.25 {}
N 140 320 140 360 {lab=VSS}
C {devices/lab_pin.sym} 140 360 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 170 300 220 300 {lab=G2_13_RC}
N 220 300 270 300 {lab=G2_13_RC}
C {devices/lab_pin.sym} 245 300 0 0 {name=l18 sig_type=std_logic lab=G2_13_RC}
N 220 300 220 330 {lab=G2_13_RC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 360 0 0 {name=Cgap2
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X}
T {with 0.2 pF: 4 ns, 3 ns or more at ff_cold} 150 430 0 0 0.25 0.25 {}
N 220 390 220 420 {lab=VSS}
C {devices/lab_pin.sym} 220 420 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_stdcells/buf_1.sym} 310 300 0 0 {name=xgap2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {restores the edge} 270 260 0 0 0.25 0.25 {}
N 350 300 400 300 {lab=G2_13}
C {devices/lab_pin.sym} 375 300 0 0 {name=l20 sig_type=std_logic lab=G2_13}
N 400 300 440 300 {lab=G2_13}
N 400 300 400 520 {lab=G2_13}
N 400 520 400 580 {lab=G2_13}
N 400 580 700 580 {lab=G2_13}
N 400 520 700 520 {lab=G2_13}
C {sky130_stdcells/buf_4.sym} 740 580 0 0 {name=xe2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {drives bottom-plate switches of Cs1 and Cs2} 440 630 0 0 0.25 0.25 {}
N 780 580 900 580 {lab=PH2E}
C {sky130_stdcells/inv_4.sym} 740 520 0 0 {name=xeb2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {complement of early phase} 500 470 0 0 0.25 0.25 {}
N 780 520 900 520 {lab=PH2EB}
C {sky130_fd_pr/res_high_po_0p35.sym} 470 300 3 0 {name=Rlead2
L=9.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {lead delay, 10 kohm} 420 240 0 0 0.25 0.25 {}
N 470 320 470 360 {lab=VSS}
C {devices/lab_pin.sym} 470 360 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 500 300 530 300 {lab=L2_RC}
N 530 300 560 300 {lab=L2_RC}
C {devices/lab_pin.sym} 545 300 0 0 {name=l22 sig_type=std_logic lab=L2_RC}
N 530 300 530 330 {lab=L2_RC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 530 360 0 0 {name=Clead2
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
T {with 0.1 pF: PH2E falls about 1 ns ahead of PH2} 460 450 0 0 0.25 0.25 {}
N 530 390 530 420 {lab=VSS}
C {devices/lab_pin.sym} 530 420 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_stdcells/buf_1.sym} 600 300 0 0 {name=xlead2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {restores the edge} 560 260 0 0 0.25 0.25 {}
N 640 300 670 300 {lab=L2}
C {devices/lab_pin.sym} 655 300 0 0 {name=l24 sig_type=std_logic lab=L2}
N 670 300 700 300 {lab=L2}
C {sky130_stdcells/buf_4.sym} 740 300 0 0 {name=xp2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {drives top-plate gates of both integrators} 990 290 0 0 0.25 0.25 {}
N 780 300 900 300 {lab=PH2}
C {sky130_stdcells/inv_4.sym} 740 360 0 0 {name=xpb2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {complement for transmission gates} 990 350 0 0 0.25 0.25 {}
N 780 360 900 360 {lab=PH2B}
N 670 300 670 240 {lab=L2}
N 670 240 760 240 {lab=L2}
C {sky130_stdcells/dlygate4sd3_1.sym} 800 240 0 0 {name=xl2d VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {holds PH2B and the DAC gates 0.25 to 1 ns after PH2,} 600 150 0 0 0.25 0.25 {}
T {so the summing switches open first on quiet rails} 600 175 0 0 0.25 0.25 {}
N 840 240 1000 240 {lab=L2D}
C {devices/lab_pin.sym} 920 240 0 0 {name=l31 sig_type=std_logic lab=L2D}
N 1000 240 1000 180 {lab=L2D}
N 1000 180 1000 60 {lab=L2D}
N 1000 180 1080 180 {lab=L2D}
N 1000 60 1080 60 {lab=L2D}
N 1000 240 1000 600 {lab=L2D}
N 1000 600 1020 600 {lab=L2D}
N 1000 420 690 420 {lab=L2D}
N 690 420 690 360 {lab=L2D}
N 690 360 700 360 {lab=L2D}
C {sky130_stdcells/inv_1.sym} 1060 600 0 0 {name=xl2n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {inverted late phase 2 for DN} 1000 650 0 0 0.25 0.25 {}
N 1100 600 1140 600 {lab=L2N}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l25 sig_type=std_logic lab=L2N}
N 1140 600 1220 600 {lab=L2N}
N 1140 600 1140 720 {lab=L2N}
N 1140 720 1220 720 {lab=L2N}
C {sky130_stdcells/and2_2.sym} 1140 200 0 0 {name=xdp VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {DAC gate PH2 and Y} 1220 230 0 0 0.25 0.25 {}
N 1080 220 1040 220 {lab=Y}
C {devices/lab_pin.sym} 1040 220 0 0 {name=l26 sig_type=std_logic lab=Y}
N 1200 200 1400 200 {lab=DP}
C {sky130_stdcells/nand2_2.sym} 1140 80 0 0 {name=xdpb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {DAC gate complement} 1220 110 0 0 0.25 0.25 {}
N 1080 100 1040 100 {lab=Y}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l27 sig_type=std_logic lab=Y}
N 1200 80 1400 80 {lab=DPB}
C {sky130_stdcells/nor2_2.sym} 1280 620 0 0 {name=xdn VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {DAC gate PH2 and not Y} 1220 560 0 0 0.25 0.25 {}
N 1220 640 1180 640 {lab=Y}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l28 sig_type=std_logic lab=Y}
N 1340 620 1400 620 {lab=DN}
C {sky130_stdcells/or2_2.sym} 1280 740 0 0 {name=xdnb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {DAC gate complement} 1220 790 0 0 0.25 0.25 {}
N 1220 760 1180 760 {lab=Y}
C {devices/lab_pin.sym} 1180 760 0 0 {name=l29 sig_type=std_logic lab=Y}
N 1340 740 1400 740 {lab=DNB}
N -460 700 -400 700 {lab=Y}
C {devices/lab_pin.sym} -400 700 0 1 {name=l30 sig_type=std_logic lab=Y}
