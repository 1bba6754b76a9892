v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=Y}
C {ipin.sym} -300 120 0 0 {name=p4 lab=PH1E}
C {opin.sym} -300 160 0 0 {name=p5 lab=DOUT}
T {Delayed output driver} -300 -120 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=xin VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=D_0}
T {turns the falling sampling edge into a rising one} 90 30 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_1.sym} 0 1680 0 0 {name=xphd VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1680 0 0 {name=l29 sig_type=std_logic lab=D_13}
C {lab_pin.sym} 40 1680 0 0 {name=l30 sig_type=std_logic lab=PHD}
T {clock buffer for the flop} 90 1710 0 0 0.25 0.25 {}
C {sky130_stdcells/dfxtp_1.sym} 0 1800 0 0 {name=xff VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 1790 0 0 {name=l31 sig_type=std_logic lab=PHD}
C {lab_pin.sym} -90 1810 0 0 {name=l32 sig_type=std_logic lab=Y}
C {lab_pin.sym} 90 1790 0 0 {name=l33 sig_type=std_logic lab=Q}
T {takes Y on the delayed edge} 90 1830 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_4.sym} 0 1920 0 0 {name=xdrv1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1920 0 0 {name=l34 sig_type=std_logic lab=Q}
C {lab_pin.sym} 40 1920 0 0 {name=l35 sig_type=std_logic lab=QB}
T {predriver, fanout 6 into the pad stage} 90 1950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2040 0 0 {name=MP1 L=0.15 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l36 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} -20 2040 0 0 {name=l37 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 2010 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2040 0 0 {name=l39 sig_type=std_logic lab=VDD}
T {pad stage, 15 mA, 1.5 ns edge into 22 pF at tt} 90 2070 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=MN1 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l40 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} -20 2160 0 0 {name=l41 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 2190 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2160 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {pad stage, matches MP1 drive} 90 2190 0 0 0.25 0.25 {}
C {capa.sym} 0 2280 0 0 {name=cw_dout m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2250 0 0 {name=l44 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 0 2310 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {wire-load estimate, route to the pad} 90 2310 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 1000 0 0 {name=Rdelay
L=36.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -400 970 0 0 {name=lr1a sig_type=std_logic lab=D_0}
C {lab_pin.sym} -400 1030 0 0 {name=lr1b sig_type=std_logic lab=D_13_RC}
C {lab_pin.sym} -420 1000 0 0 {name=lr1c sig_type=std_logic lab=VSS}
T {driver delay, 40 kohm} -360 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 1000 0 0 {name=Cdelay
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X}
C {lab_pin.sym} -200 970 0 0 {name=lc1a sig_type=std_logic lab=D_13_RC}
C {lab_pin.sym} -200 1030 0 0 {name=lc1b sig_type=std_logic lab=VSS}
T {with 0.2 pF: about 6 ns, 4 ns or more at ff_cold} -160 1030 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_1.sym} 20 1000 0 0 {name=xdelay VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -20 1000 0 0 {name=lb1a sig_type=std_logic lab=D_13_RC}
C {lab_pin.sym} 60 1000 0 0 {name=lb1b sig_type=std_logic lab=D_13}
T {restores the edge} 110 1030 0 0 0.25 0.25 {}
