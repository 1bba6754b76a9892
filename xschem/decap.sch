v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} -700 140 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -620 -120 0 0 {name=R1 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} -420 -120 0 0 {name=R2 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} -220 -120 0 0 {name=R3 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} -20 -120 0 0 {name=R4 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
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
C {devices/lab_pin.sym} -120 -40 0 1 {name=l5 sig_type=std_logic lab=VDC}
T {M1: gate capacitance, 24 units of 20 x 20 um, 3.3 pF each (mult=24)} 260 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 60 0 0 {name=M1 L=20 W=20 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -620 -40 100 -40 {lab=VDC}
N 100 60 100 -40 {lab=VDC}
N 140 30 160 30 {lab=VSS}
N 160 30 160 140 {lab=VSS}
N 140 60 160 60 {lab=VSS}
N 140 90 140 140 {lab=VSS}
N -700 140 160 140 {lab=VSS}
