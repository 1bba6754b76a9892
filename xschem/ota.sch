v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -2700 -760 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -2700 -240 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -2900 -660 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -2900 -620 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 700 -500 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -760 -500 0 1 {name=p6 lab=OUTN}
C {devices/ipin.sym} -2900 -580 0 0 {name=p7 lab=SENSEP}
C {devices/ipin.sym} -2900 -540 0 0 {name=p8 lab=SENSEN}
C {devices/ipin.sym} -2900 -500 0 0 {name=p9 lab=VCM}
C {devices/ipin.sym} -2400 -440 0 0 {name=p10 lab=IB}
C {devices/ipin.sym} -2900 -420 0 0 {name=p11 lab=PH1}
C {devices/ipin.sym} -2900 -380 0 0 {name=p12 lab=PH1B}
C {devices/ipin.sym} -2900 -340 0 0 {name=p13 lab=PH2}
C {devices/ipin.sym} -2900 -300 0 0 {name=p14 lab=PH2B}
C {sky130_fd_pr/nfet_01v8.sym} -2220 -320 0 0 {name=MNB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1980 -320 0 0 {name=MN1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1740 -320 0 0 {name=MN2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1980 -680 0 0 {name=MPB L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1740 -680 0 0 {name=MPC L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -680 0 0 {name=MP3 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1500 -320 0 0 {name=MNC L=4.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1260 -680 0 0 {name=MP4 L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1260 -320 0 0 {name=MNR L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 -680 0 0 {name=MPT L=0.5 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -180 -560 0 0 {name=M1 L=0.5 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -560 0 1 {name=M2 L=0.5 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -320 0 0 {name=MNSP L=2 W=28 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -480 -320 0 1 {name=MNSN L=2 W=28 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -440 0 0 {name=MNCP L=0.5 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -480 -440 0 1 {name=MNCN L=0.5 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -680 0 0 {name=MPSP L=0.5 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -480 -680 0 1 {name=MPSN L=0.5 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -560 0 0 {name=MPCP L=0.5 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -480 -560 0 1 {name=MPCN L=0.5 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2600 400 0 0 {name=CCP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 400 0 0 {name=CCN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1600 100 0 0 {name=CRP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=CRN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2500 120 0 0 {name=MSAP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -2260 120 2 1 {name=MSABP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1460 240 0 0 {name=MSBP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1260 240 2 1 {name=MSBBP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2060 120 0 0 {name=MRAP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1820 120 2 1 {name=MRABP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1060 240 0 0 {name=MRBP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -860 240 2 1 {name=MRBBP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 120 0 0 {name=MSAN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -360 120 2 1 {name=MSABN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 240 0 0 {name=MSBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 240 2 1 {name=MSBBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -160 120 0 0 {name=MRAN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 80 120 2 1 {name=MRABN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 240 0 0 {name=MRBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 240 2 1 {name=MRBBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {ota: PMOS-input folded cascode, switched-capacitor CMFB} -2900 -1040 0 0 0.4 0.4 {}
N -2700 -760 580 -760 {lab=VDD}
N -2700 -240 580 -240 {lab=VSS}
N -2900 -660 -2800 -660 {lab=INP}
C {devices/lab_pin.sym} -2800 -660 0 1 {name=l1 sig_type=std_logic lab=INP}
N -2900 -620 -2800 -620 {lab=INN}
C {devices/lab_pin.sym} -2800 -620 0 1 {name=l2 sig_type=std_logic lab=INN}
N -2900 -580 -2800 -580 {lab=SENSEP}
C {devices/lab_pin.sym} -2800 -580 0 1 {name=l3 sig_type=std_logic lab=SENSEP}
N -2900 -540 -2800 -540 {lab=SENSEN}
C {devices/lab_pin.sym} -2800 -540 0 1 {name=l4 sig_type=std_logic lab=SENSEN}
N -2900 -500 -2800 -500 {lab=VCM}
C {devices/lab_pin.sym} -2800 -500 0 1 {name=l5 sig_type=std_logic lab=VCM}
N -2900 -420 -2800 -420 {lab=PH1}
C {devices/lab_pin.sym} -2800 -420 0 1 {name=l6 sig_type=std_logic lab=PH1}
N -2900 -380 -2800 -380 {lab=PH1B}
C {devices/lab_pin.sym} -2800 -380 0 1 {name=l7 sig_type=std_logic lab=PH1B}
N -2900 -340 -2800 -340 {lab=PH2}
C {devices/lab_pin.sym} -2800 -340 0 1 {name=l8 sig_type=std_logic lab=PH2}
N -2900 -300 -2800 -300 {lab=PH2B}
C {devices/lab_pin.sym} -2800 -300 0 1 {name=l9 sig_type=std_logic lab=PH2B}
N -2200 -320 -2170 -320 {lab=VSS}
N -2170 -320 -2170 -240 {lab=VSS}
N -2400 -440 -2200 -440 {lab=IB}
N -2200 -440 -2200 -350 {lab=IB}
N -2240 -320 -2240 -380 {lab=IB}
N -2240 -380 -2200 -380 {lab=IB}
N -2200 -290 -2200 -240 {lab=VSS}
T {MNB: 5 uA input diode,
long L for matching} -2300 -200 0 0 0.2 0.2 {}
N -1960 -680 -1930 -680 {lab=VDD}
N -1930 -680 -1930 -760 {lab=VDD}
N -1960 -320 -1930 -320 {lab=VSS}
N -1930 -320 -1930 -240 {lab=VSS}
N -1960 -710 -1960 -760 {lab=VDD}
N -1960 -290 -1960 -240 {lab=VSS}
N -1960 -650 -1960 -350 {lab=VBP}
C {devices/lab_pin.sym} -1960 -500 0 1 {name=l10 sig_type=std_logic lab=VBP}
N -2000 -680 -2000 -620 {lab=VBP}
N -2000 -620 -1960 -620 {lab=VBP}
C {devices/lab_pin.sym} -2000 -320 0 0 {name=l11 sig_type=std_logic lab=IB}
T {MPB: a third of a top source,
5 uA} -2020 -900 0 0 0.2 0.2 {}
T {MN1: 1:1 copy, feeds the
PMOS diode} -2020 -200 0 0 0.2 0.2 {}
N -1720 -680 -1690 -680 {lab=VDD}
N -1690 -680 -1690 -760 {lab=VDD}
N -1720 -320 -1690 -320 {lab=VSS}
N -1690 -320 -1690 -240 {lab=VSS}
N -1720 -710 -1720 -760 {lab=VDD}
N -1720 -290 -1720 -240 {lab=VSS}
N -1720 -650 -1720 -350 {lab=VBPC}
C {devices/lab_pin.sym} -1720 -500 0 1 {name=l12 sig_type=std_logic lab=VBPC}
N -1760 -680 -1760 -620 {lab=VBPC}
N -1760 -620 -1720 -620 {lab=VBPC}
C {devices/lab_pin.sym} -1760 -320 0 0 {name=l13 sig_type=std_logic lab=IB}
T {MPC: narrow diode sets top
source Vds near 0.18 V} -1780 -900 0 0 0.2 0.2 {}
T {MN2: half copy for the
PMOS cascode bias} -1780 -200 0 0 0.2 0.2 {}
N -1480 -680 -1450 -680 {lab=VDD}
N -1450 -680 -1450 -760 {lab=VDD}
N -1480 -320 -1450 -320 {lab=VSS}
N -1450 -320 -1450 -240 {lab=VSS}
N -1480 -710 -1480 -760 {lab=VDD}
N -1480 -290 -1480 -240 {lab=VSS}
N -1480 -650 -1480 -350 {lab=VBNC}
C {devices/lab_pin.sym} -1480 -500 0 1 {name=l14 sig_type=std_logic lab=VBNC}
N -1520 -320 -1520 -380 {lab=VBNC}
N -1520 -380 -1480 -380 {lab=VBNC}
C {devices/lab_pin.sym} -1520 -680 0 0 {name=l15 sig_type=std_logic lab=VBP}
T {MP3: half of MPB, 2.5 uA
for the NMOS cascode bias} -1540 -900 0 0 0.2 0.2 {}
T {MNC: narrow diode puts the folding
nodes near 0.35 V, over sink and RSP} -1540 -200 0 0 0.2 0.2 {}
N -1240 -680 -1210 -680 {lab=VDD}
N -1210 -680 -1210 -760 {lab=VDD}
N -1240 -320 -1210 -320 {lab=VSS}
N -1210 -320 -1210 -240 {lab=VSS}
N -1240 -710 -1240 -760 {lab=VDD}
N -1240 -290 -1240 -260 {lab=SRR}
C {devices/lab_pin.sym} -1240 -260 0 0 {name=l_srr sig_type=std_logic lab=SRR}
N -1240 -650 -1240 -350 {lab=VBN}
C {devices/lab_pin.sym} -1240 -500 0 1 {name=l16 sig_type=std_logic lab=VBN}
N -1280 -320 -1280 -380 {lab=VBN}
N -1280 -380 -1240 -380 {lab=VBN}
C {devices/lab_pin.sym} -1280 -680 0 0 {name=l17 sig_type=std_logic lab=VBP}
T {MP4: copy of MPB, 5 uA
for the CMFB reference} -1300 -900 0 0 0.2 0.2 {}
T {MNR: one seventh of a sink at
sink density, 5 uA} -1300 -200 0 0 0.2 0.2 {}
N 0 -680 30 -680 {lab=VDD}
N 30 -680 30 -760 {lab=VDD}
N 0 -710 0 -760 {lab=VDD}
C {devices/lab_pin.sym} -40 -680 0 0 {name=l18 sig_type=std_logic lab=VBP}
N 0 -650 0 -620 {lab=TAIL}
N -160 -620 160 -620 {lab=TAIL}
C {devices/lab_pin.sym} 60 -620 0 1 {name=l19 sig_type=std_logic lab=TAIL}
T {MPT: tail, 40 uA, eight MPB units, the largest share of the current} 60 -720 0 0 0.2 0.2 {}
N -160 -590 -160 -620 {lab=TAIL}
N -160 -560 -130 -560 {lab=TAIL}
N -130 -560 -130 -620 {lab=TAIL}
C {devices/lab_pin.sym} -200 -560 0 0 {name=l20 sig_type=std_logic lab=INP}
N -160 -530 -160 -380 {lab=FN}
N -160 -380 -500 -380 {lab=FN}
C {devices/lab_pin.sym} -300 -380 0 1 {name=l21 sig_type=std_logic lab=FN}
N 160 -590 160 -620 {lab=TAIL}
N 160 -560 130 -560 {lab=TAIL}
N 130 -560 130 -620 {lab=TAIL}
C {devices/lab_pin.sym} 200 -560 0 1 {name=l22 sig_type=std_logic lab=INN}
N 160 -530 160 -380 {lab=FP}
N 160 -380 500 -380 {lab=FP}
C {devices/lab_pin.sym} 300 -380 0 1 {name=l23 sig_type=std_logic lab=FP}
T {M1: weak inversion at 20 uA for gm per uA,
large area for flicker noise} -420 -360 0 0 0.2 0.2 {}
T {M2: matches M1} 60 -360 0 0 0.2 0.2 {}
N -500 -680 -530 -680 {lab=VDD}
N -530 -680 -530 -760 {lab=VDD}
N -500 -560 -530 -560 {lab=VDD}
N -530 -560 -530 -680 {lab=VDD}
N -500 -440 -530 -440 {lab=VSS}
N -530 -440 -530 -320 {lab=VSS}
N -500 -320 -530 -320 {lab=VSS}
N -530 -320 -530 -240 {lab=VSS}
N -500 -710 -500 -760 {lab=VDD}
N -500 -650 -500 -590 {lab=PCN}
C {devices/lab_pin.sym} -500 -620 0 1 {name=l24 sig_type=std_logic lab=PCN}
N -500 -530 -500 -470 {lab=OUTN}
N -500 -410 -500 -350 {lab=FN}
N -500 -290 -500 -260 {lab=SRN}
C {devices/lab_pin.sym} -500 -260 0 0 {name=l_srn sig_type=std_logic lab=SRN}
C {devices/lab_pin.sym} -460 -680 0 1 {name=l25 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -460 -560 0 1 {name=l26 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -460 -440 0 1 {name=l27 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} -460 -320 0 1 {name=l28 sig_type=std_logic lab=CMC}
N -500 -500 -760 -500 {lab=OUTN}
T {MPSN: matches MPSP} -820 -700 0 0 0.2 0.2 {}
T {MPCN: matches MPCP} -820 -580 0 0 0.2 0.2 {}
T {MNCN: matches MNCP} -820 -460 0 0 0.2 0.2 {}
T {MNSN: matches MNSP} -820 -340 0 0 0.2 0.2 {}
N 500 -680 530 -680 {lab=VDD}
N 530 -680 530 -760 {lab=VDD}
N 500 -560 530 -560 {lab=VDD}
N 530 -560 530 -680 {lab=VDD}
N 500 -440 530 -440 {lab=VSS}
N 530 -440 530 -320 {lab=VSS}
N 500 -320 530 -320 {lab=VSS}
N 530 -320 530 -240 {lab=VSS}
N 500 -710 500 -760 {lab=VDD}
N 500 -650 500 -590 {lab=PCP}
C {devices/lab_pin.sym} 500 -620 0 0 {name=l29 sig_type=std_logic lab=PCP}
N 500 -530 500 -470 {lab=OUTP}
N 500 -410 500 -350 {lab=FP}
N 500 -290 500 -260 {lab=SRP}
C {devices/lab_pin.sym} 500 -260 0 1 {name=l_srp sig_type=std_logic lab=SRP}
C {devices/lab_pin.sym} 460 -680 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 460 -560 0 0 {name=l31 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 460 -440 0 0 {name=l32 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 460 -320 0 0 {name=l33 sig_type=std_logic lab=CMC}
N 500 -500 700 -500 {lab=OUTP}
T {MPSP: top source, 15 uA, wide for low Vdsat
at 1.62 V, sized for the slew of a full step} 640 -700 0 0 0.2 0.2 {}
T {MPCP: PMOS cascode, wide
for low Vdsat} 640 -580 0 0 0.2 0.2 {}
T {MNCP: NMOS cascode, W = 12 for a low
Vdsat over the degenerated sink} 640 -460 0 0 0.2 0.2 {}
T {MNSP: sink under CMFB control, 35 uA,
L = 2 for flicker, degenerated by RSP} 640 -340 0 0 0.2 0.2 {}
N -2480 90 -2480 40 {lab=RAP}
N -2240 90 -2240 40 {lab=RAP}
N -2480 150 -2480 180 {lab=SENSEP}
N -2480 180 -2240 180 {lab=SENSEP}
N -2240 180 -2240 150 {lab=SENSEP}
N -2480 120 -2420 120 {lab=VSS}
C {devices/lab_pin.sym} -2420 120 0 1 {name=l34 sig_type=std_logic lab=VSS}
N -2240 120 -2180 120 {lab=VDD}
C {devices/lab_pin.sym} -2180 120 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -2520 120 0 0 {name=l36 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} -2280 120 0 0 {name=l37 sig_type=std_logic lab=PH1B}
T {MSAP: PH1 share, NMOS of the gate} -2540 270 0 0 0.2 0.2 {}
T {MSABP: PH1 share, PMOS for the high swing} -2540 295 0 0 0.2 0.2 {}
N -2480 180 -2600 180 {lab=SENSEP}
N -2600 180 -2600 370 {lab=SENSEP}
C {devices/lab_pin.sym} -2600 280 0 0 {name=l38 sig_type=std_logic lab=SENSEP}
N -2600 430 -2600 460 {lab=CMC}
C {devices/lab_pin.sym} -2600 460 0 1 {name=l39 sig_type=std_logic lab=CMC}
T {CCP: sense capacitor, 2 of them
against the sink gates} -2560 510 0 0 0.2 0.2 {}
N -2040 90 -2040 40 {lab=RAP}
N -1800 90 -1800 40 {lab=RAP}
N -2040 150 -2040 180 {lab=VCM}
N -2040 180 -1800 180 {lab=VCM}
N -1800 180 -1800 150 {lab=VCM}
N -2040 120 -1980 120 {lab=VSS}
C {devices/lab_pin.sym} -1980 120 0 1 {name=l40 sig_type=std_logic lab=VSS}
N -1800 120 -1740 120 {lab=VDD}
C {devices/lab_pin.sym} -1740 120 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -2080 120 0 0 {name=l42 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} -1840 120 0 0 {name=l43 sig_type=std_logic lab=PH2B}
T {MRAP: PH2 refresh to VCM} -2100 270 0 0 0.2 0.2 {}
T {MRABP: PMOS half of the VCM gate} -2100 295 0 0 0.2 0.2 {}
N -1920 180 -1920 230 {lab=VCM}
C {devices/lab_pin.sym} -1920 230 0 1 {name=l44 sig_type=std_logic lab=VCM}
N -2480 40 -1600 40 {lab=RAP}
C {devices/lab_pin.sym} -1700 40 0 1 {name=l45 sig_type=std_logic lab=RAP}
N -1600 70 -1600 40 {lab=RAP}
N -1600 130 -1600 160 {lab=RBP}
N -1600 160 -840 160 {lab=RBP}
C {devices/lab_pin.sym} -1540 160 0 1 {name=l46 sig_type=std_logic lab=RBP}
T {CRP: refresh capacitor, half of CCP} -1580 0 0 0 0.2 0.2 {}
N -1440 210 -1440 160 {lab=RBP}
N -1440 240 -1380 240 {lab=VSS}
C {devices/lab_pin.sym} -1380 240 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1480 240 0 0 {name=l48 sig_type=std_logic lab=PH1}
T {MSBP: PH1 share, NMOS of the gate} -1500 390 0 0 0.2 0.2 {}
T {MSBBP: PH1 share, PMOS half} -1500 415 0 0 0.2 0.2 {}
N -1440 270 -1440 300 {lab=CMC}
N -1440 300 -1440 330 {lab=CMC}
C {devices/lab_pin.sym} -1440 330 0 1 {name=l49 sig_type=std_logic lab=CMC}
N -1240 210 -1240 160 {lab=RBP}
N -1240 270 -1240 300 {lab=CMC}
N -1440 300 -1240 300 {lab=CMC}
N -1240 240 -1180 240 {lab=VDD}
C {devices/lab_pin.sym} -1180 240 0 1 {name=l_sbbp1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1280 240 0 0 {name=l_sbbp2 sig_type=std_logic lab=PH1B}
N -1040 210 -1040 160 {lab=RBP}
N -1040 240 -980 240 {lab=VSS}
C {devices/lab_pin.sym} -980 240 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1080 240 0 0 {name=l51 sig_type=std_logic lab=PH2}
T {MRBP: PH2 refresh to VBN} -1100 390 0 0 0.2 0.2 {}
T {MRBBP: PMOS half of the VBN gate} -1100 415 0 0 0.2 0.2 {}
N -1040 270 -1040 300 {lab=VBN}
N -1040 300 -1040 330 {lab=VBN}
C {devices/lab_pin.sym} -1040 330 0 1 {name=l52 sig_type=std_logic lab=VBN}
N -840 210 -840 160 {lab=RBP}
N -840 270 -840 300 {lab=VBN}
N -1040 300 -840 300 {lab=VBN}
N -840 240 -780 240 {lab=VDD}
C {devices/lab_pin.sym} -780 240 0 1 {name=l_rbbp1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -880 240 0 0 {name=l_rbbp2 sig_type=std_logic lab=PH2B}
T {The PMOS halves pass VBN, near 0.91 V at ss_cold,
where an NMOS alone with its gate at 1.62 V cannot} -1500 450 0 0 0.2 0.2 {}
N -580 90 -580 40 {lab=RAN}
N -340 90 -340 40 {lab=RAN}
N -580 150 -580 180 {lab=SENSEN}
N -580 180 -340 180 {lab=SENSEN}
N -340 180 -340 150 {lab=SENSEN}
N -580 120 -520 120 {lab=VSS}
C {devices/lab_pin.sym} -520 120 0 1 {name=l53 sig_type=std_logic lab=VSS}
N -340 120 -280 120 {lab=VDD}
C {devices/lab_pin.sym} -280 120 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -620 120 0 0 {name=l55 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} -380 120 0 0 {name=l56 sig_type=std_logic lab=PH1B}
T {MSAN: PH1 share, NMOS of the gate} -640 270 0 0 0.2 0.2 {}
T {MSABN: PH1 share, PMOS for the high swing} -640 295 0 0 0.2 0.2 {}
N -580 180 -700 180 {lab=SENSEN}
N -700 180 -700 370 {lab=SENSEN}
C {devices/lab_pin.sym} -700 280 0 0 {name=l57 sig_type=std_logic lab=SENSEN}
N -700 430 -700 460 {lab=CMC}
C {devices/lab_pin.sym} -700 460 0 1 {name=l58 sig_type=std_logic lab=CMC}
T {CCN: matches CCP} -660 510 0 0 0.2 0.2 {}
N -140 90 -140 40 {lab=RAN}
N 100 90 100 40 {lab=RAN}
N -140 150 -140 180 {lab=VCM}
N -140 180 100 180 {lab=VCM}
N 100 180 100 150 {lab=VCM}
N -140 120 -80 120 {lab=VSS}
C {devices/lab_pin.sym} -80 120 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 100 120 160 120 {lab=VDD}
C {devices/lab_pin.sym} 160 120 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 120 0 0 {name=l61 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 60 120 0 0 {name=l62 sig_type=std_logic lab=PH2B}
T {MRAN: PH2 refresh to VCM} -200 270 0 0 0.2 0.2 {}
T {MRABN: PMOS half of the VCM gate} -200 295 0 0 0.2 0.2 {}
N -20 180 -20 230 {lab=VCM}
C {devices/lab_pin.sym} -20 230 0 1 {name=l63 sig_type=std_logic lab=VCM}
N -580 40 300 40 {lab=RAN}
C {devices/lab_pin.sym} 200 40 0 1 {name=l64 sig_type=std_logic lab=RAN}
N 300 70 300 40 {lab=RAN}
N 300 130 300 160 {lab=RBN}
N 300 160 1060 160 {lab=RBN}
C {devices/lab_pin.sym} 360 160 0 1 {name=l65 sig_type=std_logic lab=RBN}
T {CRN: matches CRP} 320 0 0 0 0.2 0.2 {}
N 460 210 460 160 {lab=RBN}
N 460 240 520 240 {lab=VSS}
C {devices/lab_pin.sym} 520 240 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 240 0 0 {name=l67 sig_type=std_logic lab=PH1}
T {MSBN: PH1 share, NMOS of the gate} 400 390 0 0 0.2 0.2 {}
T {MSBBN: PH1 share, PMOS half} 400 415 0 0 0.2 0.2 {}
N 460 270 460 300 {lab=CMC}
N 460 300 460 330 {lab=CMC}
C {devices/lab_pin.sym} 460 330 0 1 {name=l68 sig_type=std_logic lab=CMC}
N 660 210 660 160 {lab=RBN}
N 660 270 660 300 {lab=CMC}
N 460 300 660 300 {lab=CMC}
N 660 240 720 240 {lab=VDD}
C {devices/lab_pin.sym} 720 240 0 1 {name=l_sbbn1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 240 0 0 {name=l_sbbn2 sig_type=std_logic lab=PH1B}
N 860 210 860 160 {lab=RBN}
N 860 240 920 240 {lab=VSS}
C {devices/lab_pin.sym} 920 240 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 240 0 0 {name=l70 sig_type=std_logic lab=PH2}
T {MRBN: PH2 refresh to VBN} 800 390 0 0 0.2 0.2 {}
T {MRBBN: PMOS half of the VBN gate} 800 415 0 0 0.2 0.2 {}
N 860 270 860 300 {lab=VBN}
N 860 300 860 330 {lab=VBN}
C {devices/lab_pin.sym} 860 330 0 1 {name=l71 sig_type=std_logic lab=VBN}
N 1060 210 1060 160 {lab=RBN}
N 1060 270 1060 300 {lab=VBN}
N 860 300 1060 300 {lab=VBN}
N 1060 240 1120 240 {lab=VDD}
C {devices/lab_pin.sym} 1120 240 0 1 {name=l_rbbn1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l_rbbn2 sig_type=std_logic lab=PH2B}
T {The PMOS halves pass VBN, near 0.91 V at ss_cold,
where an NMOS alone with its gate at 1.62 V cannot} 400 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -170 0 0 {name=RSP
L=3.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 620 -200 620 -220 {lab=SRP}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l_r1 sig_type=std_logic lab=SRP}
N 620 -140 620 -120 {lab=VSS}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l_r2 sig_type=std_logic lab=VSS}
N 600 -170 580 -170 {lab=VSS}
C {devices/lab_pin.sym} 580 -170 0 0 {name=l_r3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -620 -170 0 0 {name=RSN
L=3.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -620 -200 -620 -220 {lab=SRN}
C {devices/lab_pin.sym} -620 -220 0 1 {name=l_r4 sig_type=std_logic lab=SRN}
N -620 -140 -620 -120 {lab=VSS}
C {devices/lab_pin.sym} -620 -120 0 1 {name=l_r5 sig_type=std_logic lab=VSS}
N -640 -170 -660 -170 {lab=VSS}
C {devices/lab_pin.sym} -660 -170 0 0 {name=l_r6 sig_type=std_logic lab=VSS}
T {RSP: degenerates MNSP, 0.13 V at 35 uA (3.7 kOhm), so the sink's flicker
and channel noise fall by (1 + gm R)^2 and 4kT/R is left} 660 -130 0 0 0.2 0.2 {}
T {RSN: matches RSP} -820 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1240 -70 0 0 {name=RR1
L=3.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -1260 -70 -1270 -70 {lab=VSS}
C {devices/lab_pin.sym} -1270 -70 0 0 {name=l_r7 sig_type=std_logic lab=VSS}
N -1240 -100 -1240 -120 {lab=SRR}
C {devices/lab_pin.sym} -1240 -120 0 1 {name=l_r8 sig_type=std_logic lab=SRR}
N -1240 -40 -1210 -40 {lab=RR1}
N -1210 -40 -1180 -40 {lab=RR1}
C {devices/lab_pin.sym} -1210 -40 0 0 {name=l_rr1 sig_type=std_logic lab=RR1}
C {sky130_fd_pr/res_high_po_0p35.sym} -1180 -70 0 0 {name=RR2
L=3.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -1200 -70 -1210 -70 {lab=VSS}
C {devices/lab_pin.sym} -1210 -70 0 0 {name=l_r9 sig_type=std_logic lab=VSS}
N -1180 -100 -1150 -100 {lab=RR2}
N -1150 -100 -1120 -100 {lab=RR2}
C {devices/lab_pin.sym} -1150 -100 0 0 {name=l_rr2 sig_type=std_logic lab=RR2}
C {sky130_fd_pr/res_high_po_0p35.sym} -1120 -70 0 0 {name=RR3
L=3.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -1140 -70 -1150 -70 {lab=VSS}
C {devices/lab_pin.sym} -1150 -70 0 0 {name=l_r10 sig_type=std_logic lab=VSS}
N -1120 -40 -1090 -40 {lab=RR3}
N -1090 -40 -1060 -40 {lab=RR3}
C {devices/lab_pin.sym} -1090 -40 0 0 {name=l_rr3 sig_type=std_logic lab=RR3}
C {sky130_fd_pr/res_high_po_0p35.sym} -1060 -70 0 0 {name=RR4
L=3.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -1080 -70 -1090 -70 {lab=VSS}
C {devices/lab_pin.sym} -1090 -70 0 0 {name=l_r11 sig_type=std_logic lab=VSS}
N -1060 -100 -1030 -100 {lab=RR4}
N -1030 -100 -1000 -100 {lab=RR4}
C {devices/lab_pin.sym} -1030 -100 0 0 {name=l_rr4 sig_type=std_logic lab=RR4}
C {sky130_fd_pr/res_high_po_0p35.sym} -1000 -70 0 0 {name=RR5
L=3.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -1020 -70 -1030 -70 {lab=VSS}
C {devices/lab_pin.sym} -1030 -70 0 0 {name=l_r12 sig_type=std_logic lab=VSS}
N -1000 -40 -970 -40 {lab=RR5}
N -970 -40 -940 -40 {lab=RR5}
C {devices/lab_pin.sym} -970 -40 0 0 {name=l_rr5 sig_type=std_logic lab=RR5}
C {sky130_fd_pr/res_high_po_0p35.sym} -940 -70 0 0 {name=RR6
L=3.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -960 -70 -970 -70 {lab=VSS}
C {devices/lab_pin.sym} -970 -70 0 0 {name=l_r13 sig_type=std_logic lab=VSS}
N -940 -100 -910 -100 {lab=RR6}
N -910 -100 -880 -100 {lab=RR6}
C {devices/lab_pin.sym} -910 -100 0 0 {name=l_rr6 sig_type=std_logic lab=RR6}
C {sky130_fd_pr/res_high_po_0p35.sym} -880 -70 0 0 {name=RR7
L=3.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -900 -70 -910 -70 {lab=VSS}
C {devices/lab_pin.sym} -910 -70 0 0 {name=l_rr7b sig_type=std_logic lab=VSS}
N -880 -40 -840 -40 {lab=VSS}
C {devices/lab_pin.sym} -840 -40 0 1 {name=l_rr7v sig_type=std_logic lab=VSS}
T {RR1 to RR7: the replica's degeneration, seven RSP units in series at one seventh of the sink current} -1300 -20 0 0 0.2 0.2 {}
