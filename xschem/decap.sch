v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} -700 520 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -620 -120 0 0 {name=R1 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} -420 -120 0 0 {name=R2 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} -220 -120 0 0 {name=R3 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} -20 -120 0 0 {name=R4 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M1 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 60 0 0 {name=M2 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 60 0 0 {name=M3 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 60 0 0 {name=M4 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 60 0 0 {name=M5 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=M6 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 60 0 0 {name=M7 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 60 0 0 {name=M8 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 60 0 0 {name=M9 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 60 0 0 {name=M10 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=M11 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 60 0 0 {name=M12 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 360 0 0 {name=M13 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 360 0 0 {name=M14 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 360 0 0 {name=M15 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 360 0 0 {name=M16 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 360 0 0 {name=M17 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 360 0 0 {name=M18 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 360 0 0 {name=M19 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 360 0 0 {name=M20 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 360 0 0 {name=M21 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 360 0 0 {name=M22 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 360 0 0 {name=M23 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 360 0 0 {name=M24 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Damped supply decoupling} -700 -400 0 0 0.4 0.4 {}
N -700 -200 -20 -200 {lab=VDD}
N -620 -150 -620 -200 {lab=VDD}
N -620 -90 -620 -40 {lab=VDC}
N -640 -120 -660 -120 {lab=VSS}
C {devices/lab_pin.sym} -660 -120 0 0 {name=l1 sig_type=std_logic lab=VSS}
N -420 -150 -420 -200 {lab=VDD}
N -420 -90 -420 -40 {lab=VDC}
N -440 -120 -460 -120 {lab=VSS}
C {devices/lab_pin.sym} -460 -120 0 0 {name=l2 sig_type=std_logic lab=VSS}
N -220 -150 -220 -200 {lab=VDD}
N -220 -90 -220 -40 {lab=VDC}
N -240 -120 -260 -120 {lab=VSS}
C {devices/lab_pin.sym} -260 -120 0 0 {name=l3 sig_type=std_logic lab=VSS}
N -20 -150 -20 -200 {lab=VDD}
N -20 -90 -20 -40 {lab=VDC}
N -40 -120 -60 -120 {lab=VSS}
C {devices/lab_pin.sym} -60 -120 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {R1 to R4: damping, 4 in parallel near critical for the pad loop} -700 -300 0 0 0.25 0.25 {}
N 80 60 80 -40 {lab=VDC}
N 120 30 140 30 {lab=VSS}
N 140 30 140 140 {lab=VSS}
N 120 60 140 60 {lab=VSS}
N 120 90 120 140 {lab=VSS}
N 200 60 200 -40 {lab=VDC}
N 240 30 260 30 {lab=VSS}
N 260 30 260 140 {lab=VSS}
N 240 60 260 60 {lab=VSS}
N 240 90 240 140 {lab=VSS}
N 320 60 320 -40 {lab=VDC}
N 360 30 380 30 {lab=VSS}
N 380 30 380 140 {lab=VSS}
N 360 60 380 60 {lab=VSS}
N 360 90 360 140 {lab=VSS}
N 440 60 440 -40 {lab=VDC}
N 480 30 500 30 {lab=VSS}
N 500 30 500 140 {lab=VSS}
N 480 60 500 60 {lab=VSS}
N 480 90 480 140 {lab=VSS}
N 560 60 560 -40 {lab=VDC}
N 600 30 620 30 {lab=VSS}
N 620 30 620 140 {lab=VSS}
N 600 60 620 60 {lab=VSS}
N 600 90 600 140 {lab=VSS}
N 680 60 680 -40 {lab=VDC}
N 720 30 740 30 {lab=VSS}
N 740 30 740 140 {lab=VSS}
N 720 60 740 60 {lab=VSS}
N 720 90 720 140 {lab=VSS}
N 800 60 800 -40 {lab=VDC}
N 840 30 860 30 {lab=VSS}
N 860 30 860 140 {lab=VSS}
N 840 60 860 60 {lab=VSS}
N 840 90 840 140 {lab=VSS}
N 920 60 920 -40 {lab=VDC}
N 960 30 980 30 {lab=VSS}
N 980 30 980 140 {lab=VSS}
N 960 60 980 60 {lab=VSS}
N 960 90 960 140 {lab=VSS}
N 1040 60 1040 -40 {lab=VDC}
N 1080 30 1100 30 {lab=VSS}
N 1100 30 1100 140 {lab=VSS}
N 1080 60 1100 60 {lab=VSS}
N 1080 90 1080 140 {lab=VSS}
N 1160 60 1160 -40 {lab=VDC}
N 1200 30 1220 30 {lab=VSS}
N 1220 30 1220 140 {lab=VSS}
N 1200 60 1220 60 {lab=VSS}
N 1200 90 1200 140 {lab=VSS}
N 1280 60 1280 -40 {lab=VDC}
N 1320 30 1340 30 {lab=VSS}
N 1340 30 1340 140 {lab=VSS}
N 1320 60 1340 60 {lab=VSS}
N 1320 90 1320 140 {lab=VSS}
N 1400 60 1400 -40 {lab=VDC}
N 1440 30 1460 30 {lab=VSS}
N 1460 30 1460 140 {lab=VSS}
N 1440 60 1460 60 {lab=VSS}
N 1440 90 1440 140 {lab=VSS}
N 120 140 1520 140 {lab=VSS}
N 80 360 80 260 {lab=VDC}
N 120 330 140 330 {lab=VSS}
N 140 330 140 440 {lab=VSS}
N 120 360 140 360 {lab=VSS}
N 120 390 120 440 {lab=VSS}
N 200 360 200 260 {lab=VDC}
N 240 330 260 330 {lab=VSS}
N 260 330 260 440 {lab=VSS}
N 240 360 260 360 {lab=VSS}
N 240 390 240 440 {lab=VSS}
N 320 360 320 260 {lab=VDC}
N 360 330 380 330 {lab=VSS}
N 380 330 380 440 {lab=VSS}
N 360 360 380 360 {lab=VSS}
N 360 390 360 440 {lab=VSS}
N 440 360 440 260 {lab=VDC}
N 480 330 500 330 {lab=VSS}
N 500 330 500 440 {lab=VSS}
N 480 360 500 360 {lab=VSS}
N 480 390 480 440 {lab=VSS}
N 560 360 560 260 {lab=VDC}
N 600 330 620 330 {lab=VSS}
N 620 330 620 440 {lab=VSS}
N 600 360 620 360 {lab=VSS}
N 600 390 600 440 {lab=VSS}
N 680 360 680 260 {lab=VDC}
N 720 330 740 330 {lab=VSS}
N 740 330 740 440 {lab=VSS}
N 720 360 740 360 {lab=VSS}
N 720 390 720 440 {lab=VSS}
N 800 360 800 260 {lab=VDC}
N 840 330 860 330 {lab=VSS}
N 860 330 860 440 {lab=VSS}
N 840 360 860 360 {lab=VSS}
N 840 390 840 440 {lab=VSS}
N 920 360 920 260 {lab=VDC}
N 960 330 980 330 {lab=VSS}
N 980 330 980 440 {lab=VSS}
N 960 360 980 360 {lab=VSS}
N 960 390 960 440 {lab=VSS}
N 1040 360 1040 260 {lab=VDC}
N 1080 330 1100 330 {lab=VSS}
N 1100 330 1100 440 {lab=VSS}
N 1080 360 1100 360 {lab=VSS}
N 1080 390 1080 440 {lab=VSS}
N 1160 360 1160 260 {lab=VDC}
N 1200 330 1220 330 {lab=VSS}
N 1220 330 1220 440 {lab=VSS}
N 1200 360 1220 360 {lab=VSS}
N 1200 390 1200 440 {lab=VSS}
N 1280 360 1280 260 {lab=VDC}
N 1320 330 1340 330 {lab=VSS}
N 1340 330 1340 440 {lab=VSS}
N 1320 360 1340 360 {lab=VSS}
N 1320 390 1320 440 {lab=VSS}
N 1400 360 1400 260 {lab=VDC}
N 1440 330 1460 330 {lab=VSS}
N 1460 330 1460 440 {lab=VSS}
N 1440 360 1460 360 {lab=VSS}
N 1440 390 1440 440 {lab=VSS}
N 120 440 1520 440 {lab=VSS}
N -620 -40 1400 -40 {lab=VDC}
N 0 -40 0 260 {lab=VDC}
N 0 260 1400 260 {lab=VDC}
C {devices/lab_pin.sym} -120 -40 0 1 {name=l5 sig_type=std_logic lab=VDC}
N 1520 140 1520 520 {lab=VSS}
N 1520 520 -700 520 {lab=VSS}
T {M1 to M24: gate capacitance, 24 of 3.3 pF each} 120 170 0 0 0.25 0.25 {}
