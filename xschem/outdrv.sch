v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -160 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -900 160 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 70 0 0 {name=p3 lab=Y}
C {devices/ipin.sym} -900 0 0 0 {name=p4 lab=PH1E}
C {devices/opin.sym} 700 0 0 0 {name=p5 lab=DOUT}
N -900 -160 540 -160 {lab=VDD}
N -900 160 540 160 {lab=VSS}
T {Delayed output driver} -900 -340 0 0 0.4 0.4 {}
T {DOUT changes a fixed delay after the fall of PH1E, so that its rail bounce has died out before the next sample.} -900 -280 0 0 0.25 0.25 {}
N -900 0 -780 0 {lab=PH1E}
C {sky130_stdcells/inv_1.sym} -740 0 0 0 {name=xin VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N -700 0 -620 0 {lab=D_0}
C {devices/lab_pin.sym} -660 0 0 0 {name=l3 sig_type=std_logic lab=D_0}
T {small load on PH1E} -800 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -560 -70 0 0 {name=MPD1 L=3.2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -560 70 0 0 {name=MND1 L=3.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -620 0 -600 0 {lab=D_0}
N -600 0 -600 -70 {lab=D_0}
N -600 -70 -580 -70 {lab=D_0}
N -600 0 -600 70 {lab=D_0}
N -600 70 -580 70 {lab=D_0}
N -540 -40 -540 0 {lab=D_1}
N -540 0 -540 40 {lab=D_1}
N -540 0 -500 0 {lab=D_1}
N -540 -100 -540 -160 {lab=VDD}
N -540 -70 -510 -70 {lab=VDD}
N -510 -70 -510 -140 {lab=VDD}
N -540 -140 -510 -140 {lab=VDD}
N -540 100 -540 160 {lab=VSS}
N -540 70 -510 70 {lab=VSS}
N -510 70 -510 140 {lab=VSS}
N -540 140 -510 140 {lab=VSS}
N -500 0 -460 0 {lab=D_1}
C {devices/lab_pin.sym} -480 0 0 0 {name=l6 sig_type=std_logic lab=D_1}
T {L = 3.2 um, then 3.5 um, each loaded by the next gate:} -620 190 0 0 0.25 0.25 {}
T {4 ns or more from PH1E to DOUT at ff_cold,} -620 215 0 0 0.25 0.25 {}
T {15 ns or less at ss_hot} -620 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -70 0 0 {name=MPD2 L=3.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 70 0 0 {name=MND2 L=3.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -460 0 -440 0 {lab=D_1}
N -440 0 -440 -70 {lab=D_1}
N -440 -70 -420 -70 {lab=D_1}
N -440 0 -440 70 {lab=D_1}
N -440 70 -420 70 {lab=D_1}
N -380 -40 -380 0 {lab=D_2}
N -380 0 -380 40 {lab=D_2}
N -380 0 -340 0 {lab=D_2}
N -380 -100 -380 -160 {lab=VDD}
N -380 -70 -350 -70 {lab=VDD}
N -350 -70 -350 -140 {lab=VDD}
N -380 -140 -350 -140 {lab=VDD}
N -380 100 -380 160 {lab=VSS}
N -380 70 -350 70 {lab=VSS}
N -350 70 -350 140 {lab=VSS}
N -380 140 -350 140 {lab=VSS}
N -340 0 -330 0 {lab=D_2}
N -330 0 -330 20 {lab=D_2}
N -330 20 -300 20 {lab=D_2}
C {devices/lab_pin.sym} -340 0 0 0 {name=l9 sig_type=std_logic lab=D_2}
N -470 0 -470 -120 {lab=D_1}
N -470 -120 -320 -120 {lab=D_1}
N -320 -120 -320 -20 {lab=D_1}
N -320 -20 -300 -20 {lab=D_1}
T {PMOS 1 um wide to balance the two edges} -360 -200 0 0 0.25 0.25 {}
C {sky130_stdcells/or2_1.sym} -240 0 0 0 {name=xphd VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N -180 0 -100 0 {lab=PHD}
N -100 0 -100 -10 {lab=PHD}
N -100 -10 -90 -10 {lab=PHD}
C {devices/lab_pin.sym} -160 0 0 0 {name=l10 sig_type=std_logic lab=PHD}
T {PHD is low only from the fall of D_1 to the rise of D_2,} -300 90 0 0 0.25 0.25 {}
T {so the flop switches only just after the sampling edge} -300 115 0 0 0.25 0.25 {}
C {sky130_stdcells/dfxtp_1.sym} 0 0 0 0 {name=xff VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N -200 70 -120 70 {lab=Y}
N -120 70 -120 10 {lab=Y}
N -120 10 -90 10 {lab=Y}
T {takes Y on the delayed edge} -60 60 0 0 0.25 0.25 {}
N 90 -10 200 -10 {lab=Q}
N 200 -10 200 0 {lab=Q}
N 200 0 260 0 {lab=Q}
C {devices/lab_pin.sym} 160 -10 0 0 {name=l11 sig_type=std_logic lab=Q}
C {sky130_stdcells/inv_4.sym} 300 0 0 0 {name=xdrv1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {predriver, fanout 6} 260 40 0 0 0.25 0.25 {}
N 340 0 420 0 {lab=QB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l12 sig_type=std_logic lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 480 -70 0 0 {name=MP1 L=0.15 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 70 0 0 {name=MN1 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 0 440 0 {lab=QB}
N 440 0 440 -70 {lab=QB}
N 440 -70 460 -70 {lab=QB}
N 440 0 440 70 {lab=QB}
N 440 70 460 70 {lab=QB}
N 500 -40 500 0 {lab=DOUT}
N 500 0 500 40 {lab=DOUT}
N 500 0 540 0 {lab=DOUT}
N 500 -100 500 -160 {lab=VDD}
N 500 -70 530 -70 {lab=VDD}
N 530 -70 530 -140 {lab=VDD}
N 500 -140 530 -140 {lab=VDD}
N 500 100 500 160 {lab=VSS}
N 500 70 530 70 {lab=VSS}
N 530 70 530 140 {lab=VSS}
N 500 140 530 140 {lab=VSS}
T {pad stage, 15 mA, 1.5 ns edge into 22 pF at tt} 560 -130 0 0 0.25 0.25 {}
N 540 0 700 0 {lab=DOUT}
