v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1400 -1300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1400 -1260 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -1100 -700 0 0 {name=p3 lab=VINP}
C {devices/ipin.sym} -1100 500 0 0 {name=p4 lab=VINN}
C {devices/iopin.sym} 2800 -620 0 1 {name=p5 lab=SUMP}
C {devices/iopin.sym} 2800 580 0 1 {name=p6 lab=SUMN}
C {devices/ipin.sym} 2800 -880 0 1 {name=p7 lab=OUTP}
C {devices/ipin.sym} 2800 320 0 1 {name=p8 lab=OUTN}
C {devices/ipin.sym} -1400 -1220 0 0 {name=p9 lab=VCM}
C {devices/ipin.sym} -1400 -1180 0 0 {name=p10 lab=VCMI}
C {devices/ipin.sym} -1400 -1140 0 0 {name=p11 lab=VREFP}
C {devices/ipin.sym} -1400 -1100 0 0 {name=p12 lab=VREFN}
C {devices/ipin.sym} -1100 -240 0 0 {name=p13 lab=RESP}
C {devices/ipin.sym} -1100 960 0 0 {name=p14 lab=RESN}
C {devices/ipin.sym} -1400 -1060 0 0 {name=p15 lab=PH1}
C {devices/ipin.sym} -1400 -1020 0 0 {name=p16 lab=PH1B}
C {devices/ipin.sym} -1400 -980 0 0 {name=p17 lab=PH1E}
C {devices/ipin.sym} -1400 -940 0 0 {name=p18 lab=PH2}
C {devices/ipin.sym} -1400 -900 0 0 {name=p19 lab=PH2B}
C {devices/ipin.sym} -1400 -860 0 0 {name=p20 lab=DP}
C {devices/ipin.sym} -1400 -820 0 0 {name=p21 lab=DPB}
C {devices/ipin.sym} -1400 -780 0 0 {name=p22 lab=DN}
C {devices/ipin.sym} -1400 -740 0 0 {name=p23 lab=DNB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -840 0 0 {name=CSP1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 430 -840 0 0 {name=CSP2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -840 0 0 {name=CSP3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 570 -840 0 0 {name=CSP4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -840 0 0 {name=CSP5 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 710 -840 0 0 {name=CSP6 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -840 0 0 {name=CSP7 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -840 0 0 {name=CSP8 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1570 -940 0 0 {name=CIP1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1645 -940 0 0 {name=CIP2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -940 0 0 {name=CIP3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1795 -940 0 0 {name=CIP4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1870 -940 0 0 {name=CIP5 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1945 -940 0 0 {name=CIP6 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 -940 0 0 {name=CIP7 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2095 -940 0 0 {name=CIP8 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2170 -940 0 0 {name=CIP9 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2245 -940 0 0 {name=CIP10 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 -940 0 0 {name=CIP11 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2395 -940 0 0 {name=CIP12 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2470 -940 0 0 {name=CIP13 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2545 -940 0 0 {name=CIP14 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 -940 0 0 {name=CIP15 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2695 -940 0 0 {name=CIP16 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 360 0 0 {name=CSN1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 430 360 0 0 {name=CSN2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 360 0 0 {name=CSN3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 570 360 0 0 {name=CSN4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 360 0 0 {name=CSN5 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 710 360 0 0 {name=CSN6 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 360 0 0 {name=CSN7 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 360 0 0 {name=CSN8 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1570 260 0 0 {name=CIN1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1645 260 0 0 {name=CIN2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 260 0 0 {name=CIN3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1795 260 0 0 {name=CIN4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1870 260 0 0 {name=CIN5 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1945 260 0 0 {name=CIN6 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 260 0 0 {name=CIN7 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2095 260 0 0 {name=CIN8 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2170 260 0 0 {name=CIN9 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2245 260 0 0 {name=CIN10 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 260 0 0 {name=CIN11 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2395 260 0 0 {name=CIN12 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2470 260 0 0 {name=CIN13 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2545 260 0 0 {name=CIN14 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 260 0 0 {name=CIN15 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2695 260 0 0 {name=CIN16 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -820 0 0 {name=MNINP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -760 -820 2 1 {name=MPINP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 -820 0 0 {name=MNDPP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 -820 2 1 {name=MPDPP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 -820 0 0 {name=MNDNP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -820 2 1 {name=MPDNP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -700 0 0 {name=MNEP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -700 0 0 {name=MNSP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -360 0 0 {name=MNRSP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -760 -360 2 1 {name=MPRSP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 -360 0 0 {name=MNRCP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 -360 2 1 {name=MPRCP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 380 0 0 {name=MNINN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -760 380 2 1 {name=MPINN L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 380 0 0 {name=MNDPN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 380 2 1 {name=MPDPN L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 380 0 0 {name=MNDNN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 380 2 1 {name=MPDNN L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 500 0 0 {name=MNEN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 500 0 0 {name=MNSN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 840 0 0 {name=MNRSN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -760 840 2 1 {name=MPRSN L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 840 0 0 {name=MNRCN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 840 2 1 {name=MPRCN L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {int1_sc: bottom-plate sampling integrator, Cs1 = 2 pF, Ci1 = 4 pF per side} -1400 -1400 0 0 0.4 0.4 {}
N -1400 -1300 -1300 -1300 {lab=VDD}
C {devices/lab_pin.sym} -1300 -1300 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -1400 -1260 -1300 -1260 {lab=VSS}
C {devices/lab_pin.sym} -1300 -1260 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -1400 -1220 -1300 -1220 {lab=VCM}
C {devices/lab_pin.sym} -1300 -1220 0 1 {name=l3 sig_type=std_logic lab=VCM}
N -1400 -1180 -1300 -1180 {lab=VCMI}
C {devices/lab_pin.sym} -1300 -1180 0 1 {name=l4 sig_type=std_logic lab=VCMI}
N -1400 -1140 -1300 -1140 {lab=VREFP}
C {devices/lab_pin.sym} -1300 -1140 0 1 {name=l5 sig_type=std_logic lab=VREFP}
N -1400 -1100 -1300 -1100 {lab=VREFN}
C {devices/lab_pin.sym} -1300 -1100 0 1 {name=l6 sig_type=std_logic lab=VREFN}
N -1400 -1060 -1300 -1060 {lab=PH1}
C {devices/lab_pin.sym} -1300 -1060 0 1 {name=l7 sig_type=std_logic lab=PH1}
N -1400 -1020 -1300 -1020 {lab=PH1B}
C {devices/lab_pin.sym} -1300 -1020 0 1 {name=l8 sig_type=std_logic lab=PH1B}
N -1400 -980 -1300 -980 {lab=PH1E}
C {devices/lab_pin.sym} -1300 -980 0 1 {name=l9 sig_type=std_logic lab=PH1E}
N -1400 -940 -1300 -940 {lab=PH2}
C {devices/lab_pin.sym} -1300 -940 0 1 {name=l10 sig_type=std_logic lab=PH2}
N -1400 -900 -1300 -900 {lab=PH2B}
C {devices/lab_pin.sym} -1300 -900 0 1 {name=l11 sig_type=std_logic lab=PH2B}
N -1400 -860 -1300 -860 {lab=DP}
C {devices/lab_pin.sym} -1300 -860 0 1 {name=l12 sig_type=std_logic lab=DP}
N -1400 -820 -1300 -820 {lab=DPB}
C {devices/lab_pin.sym} -1300 -820 0 1 {name=l13 sig_type=std_logic lab=DPB}
N -1400 -780 -1300 -780 {lab=DN}
C {devices/lab_pin.sym} -1300 -780 0 1 {name=l14 sig_type=std_logic lab=DN}
N -1400 -740 -1300 -740 {lab=DNB}
C {devices/lab_pin.sym} -1300 -740 0 1 {name=l15 sig_type=std_logic lab=DNB}
N -980 -850 -980 -900 {lab=TP}
N -740 -850 -740 -900 {lab=TP}
N -980 -790 -980 -760 {lab=VINP}
N -980 -760 -740 -760 {lab=VINP}
N -740 -760 -740 -790 {lab=VINP}
N -980 -820 -920 -820 {lab=VSS}
C {devices/lab_pin.sym} -920 -820 0 1 {name=l16 sig_type=std_logic lab=VSS}
N -740 -820 -680 -820 {lab=VDD}
C {devices/lab_pin.sym} -680 -820 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1020 -820 0 0 {name=l18 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} -780 -820 0 0 {name=l19 sig_type=std_logic lab=PH1B}
T {MNINP: input gate, W = 2 settles the 2 pF Cs1 in under 5 ns} -1040 -670 0 0 0.2 0.2 {}
T {MPINP: PMOS half, W = 4 at the lvt minimum L of 0.35 um, twice the NMOS} -1040 -645 0 0 0.2 0.2 {}
N -860 -760 -860 -700 {lab=VINP}
N -860 -700 -1100 -700 {lab=VINP}
N -540 -850 -540 -900 {lab=TP}
N -300 -850 -300 -900 {lab=TP}
N -540 -790 -540 -760 {lab=VREFP}
N -540 -760 -300 -760 {lab=VREFP}
N -300 -760 -300 -790 {lab=VREFP}
N -540 -820 -480 -820 {lab=VSS}
C {devices/lab_pin.sym} -480 -820 0 1 {name=l20 sig_type=std_logic lab=VSS}
N -300 -820 -240 -820 {lab=VDD}
C {devices/lab_pin.sym} -240 -820 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 -820 0 0 {name=l22 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -340 -820 0 0 {name=l23 sig_type=std_logic lab=DPB}
T {MNDPP: DAC gate for Y = 1, W = 2: 2.1 kOhm at VREFP at ss_cold, 4.2 ns on the 2 pF Cs1} -600 -670 0 0 0.2 0.2 {}
T {MPDPP: PMOS half, W = 4 at the lvt minimum L of 0.35 um, twice the NMOS} -600 -645 0 0 0.2 0.2 {}
N -420 -760 -420 -710 {lab=VREFP}
C {devices/lab_pin.sym} -420 -710 0 1 {name=l24 sig_type=std_logic lab=VREFP}
N -100 -850 -100 -900 {lab=TP}
N 140 -850 140 -900 {lab=TP}
N -100 -790 -100 -760 {lab=VREFN}
N -100 -760 140 -760 {lab=VREFN}
N 140 -760 140 -790 {lab=VREFN}
N -100 -820 -40 -820 {lab=VSS}
C {devices/lab_pin.sym} -40 -820 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 140 -820 200 -820 {lab=VDD}
C {devices/lab_pin.sym} 200 -820 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -140 -820 0 0 {name=l27 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 100 -820 0 0 {name=l28 sig_type=std_logic lab=DNB}
T {MNDNP: DAC gate for Y = 0, W = 2: 2.1 kOhm at VREFP at ss_cold, 4.2 ns on the 2 pF Cs1} -160 -620 0 0 0.2 0.2 {}
T {MPDNP: PMOS half, W = 4 at the lvt minimum L of 0.35 um, twice the NMOS} -160 -600 0 0 0.2 0.2 {}
N 20 -760 20 -710 {lab=VREFN}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l29 sig_type=std_logic lab=VREFN}
N -980 -900 850 -900 {lab=TP}
C {devices/lab_pin.sym} 300 -900 0 1 {name=l30 sig_type=std_logic lab=TP}
T {CSP1 to CSP8: Cs1, 8 units of 250 fF} 330 -950 0 0 0.2 0.2 {}
N 360 -780 1340 -780 {lab=BP}
C {devices/lab_pin.sym} 960 -780 0 1 {name=l31 sig_type=std_logic lab=BP}
N 1080 -730 1080 -780 {lab=BP}
N 1080 -700 1140 -700 {lab=VSS}
C {devices/lab_pin.sym} 1140 -700 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 -700 0 0 {name=l33 sig_type=std_logic lab=PH1E}
T {MNEP: bottom plate to VCMI, opens first, W = 4: 0.45 kOhm at 0.45 V at ss_cold} 1020 -550 0 0 0.2 0.2 {}
N 1080 -670 1080 -610 {lab=VCMI}
C {devices/lab_pin.sym} 1080 -610 0 1 {name=l34 sig_type=std_logic lab=VCMI}
N 1340 -730 1340 -780 {lab=BP}
N 1340 -700 1400 -700 {lab=VSS}
C {devices/lab_pin.sym} 1400 -700 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 -700 0 0 {name=l36 sig_type=std_logic lab=PH2}
T {MNSP: bottom plate to the summing node, W = 4: 0.45 kOhm at 0.45 V at ss_cold, in series with the input gate} 1280 -525 0 0 0.2 0.2 {}
N 1340 -670 1340 -620 {lab=SUMP}
N 1340 -620 2800 -620 {lab=SUMP}
N 1500 -620 1500 -1000 {lab=SUMP}
N 1500 -1000 2695 -1000 {lab=SUMP}
N 1570 -880 2800 -880 {lab=OUTP}
T {CIP1 to CIP16: Ci1, 16 units of 250 fF} 1520 -1050 0 0 0.2 0.2 {}
N -980 -390 -980 -440 {lab=RTP}
N -740 -390 -740 -440 {lab=RTP}
N -980 -330 -980 -300 {lab=RESP}
N -980 -300 -740 -300 {lab=RESP}
N -740 -300 -740 -330 {lab=RESP}
N -980 -360 -920 -360 {lab=VSS}
C {devices/lab_pin.sym} -920 -360 0 1 {name=l37 sig_type=std_logic lab=VSS}
N -740 -360 -680 -360 {lab=VDD}
C {devices/lab_pin.sym} -680 -360 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1020 -360 0 0 {name=l39 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} -780 -360 0 0 {name=l40 sig_type=std_logic lab=PH1B}
T {MPRSP: PMOS half, W = 2 at the lvt minimum L of 0.35 um} -1040 -185 0 0 0.2 0.2 {}
N -860 -300 -860 -240 {lab=RESP}
N -860 -240 -1100 -240 {lab=RESP}
N -540 -390 -540 -440 {lab=RTP}
N -300 -390 -300 -440 {lab=RTP}
N -540 -330 -540 -300 {lab=VCM}
N -540 -300 -300 -300 {lab=VCM}
N -300 -300 -300 -330 {lab=VCM}
N -540 -360 -480 -360 {lab=VSS}
C {devices/lab_pin.sym} -480 -360 0 1 {name=l41 sig_type=std_logic lab=VSS}
N -300 -360 -240 -360 {lab=VDD}
C {devices/lab_pin.sym} -240 -360 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 -360 0 0 {name=l43 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} -340 -360 0 0 {name=l44 sig_type=std_logic lab=PH2B}
T {MPRCP: PMOS half, W = 2 at the lvt minimum L of 0.35 um} -600 -185 0 0 0.2 0.2 {}
N -420 -300 -420 -250 {lab=VCM}
C {devices/lab_pin.sym} -420 -250 0 1 {name=l45 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -220 -440 0 1 {name=l46 sig_type=std_logic lab=RTP}
T {MNRSP: int2 onto Ca in PH1, W = 1: 3.5 ns on 0.27 pF at ss_cold} -1040 -210 0 0 0.2 0.2 {}
T {MNRCP: returns RTP to VCM in PH2, W = 1 as MNRSP} -600 -210 0 0 0.2 0.2 {}
N -980 -440 -130 -440 {lab=RTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -440 1 0 {name=CAP model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {CAP: Ca, one unit of Ci1, so that the T follows Ci1 over the capacitor corners} -170 -500 0 0 0.2 0.2 {}
N -70 -440 1850 -440 {lab=RMP}
C {devices/lab_pin.sym} 140 -440 0 1 {name=l92 sig_type=std_logic lab=RMP}
C {sky130_fd_pr/nfet_01v8.sym} 20 -360 0 0 {name=MRMP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 40 -390 40 -440 {lab=RMP}
N 40 -360 100 -360 {lab=VSS}
C {devices/lab_pin.sym} 100 -360 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -360 0 0 {name=l94 sig_type=std_logic lab=PH1E}
N 40 -330 40 -270 {lab=VCMI}
C {devices/lab_pin.sym} 40 -270 0 1 {name=l95 sig_type=std_logic lab=VCMI}
T {MRMP: RMP to VCMI in PH1E, minimum W: 63 ns on 7 pF at ss_hot, enough as RMP's level does not enter the charge passed} -20 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -380 0 0 {name=CCP1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 270 -380 0 0 {name=CCP2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -380 0 0 {name=CCP3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 410 -380 0 0 {name=CCP4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -380 0 0 {name=CCP5 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -380 0 0 {name=CCP6 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -380 0 0 {name=CCP7 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 690 -380 0 0 {name=CCP8 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -380 0 0 {name=CCP9 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 830 -380 0 0 {name=CCP10 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -380 0 0 {name=CCP11 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 970 -380 0 0 {name=CCP12 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -380 0 0 {name=CCP13 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1110 -380 0 0 {name=CCP14 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -380 0 0 {name=CCP15 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -380 0 0 {name=CCP16 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -380 0 0 {name=CCP17 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1390 -380 0 0 {name=CCP18 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -380 0 0 {name=CCP19 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1530 -380 0 0 {name=CCP20 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -380 0 0 {name=CCP21 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1670 -380 0 0 {name=CCP22 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 -380 0 0 {name=CCP23 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 200 -410 200 -440 {lab=RMP}
N 200 -350 200 -320 {lab=VCMI}
N 270 -410 270 -440 {lab=RMP}
N 270 -350 270 -320 {lab=VCMI}
N 340 -410 340 -440 {lab=RMP}
N 340 -350 340 -320 {lab=VCMI}
N 410 -410 410 -440 {lab=RMP}
N 410 -350 410 -320 {lab=VCMI}
N 480 -410 480 -440 {lab=RMP}
N 480 -350 480 -320 {lab=VCMI}
N 550 -410 550 -440 {lab=RMP}
N 550 -350 550 -320 {lab=VCMI}
N 620 -410 620 -440 {lab=RMP}
N 620 -350 620 -320 {lab=VCMI}
N 690 -410 690 -440 {lab=RMP}
N 690 -350 690 -320 {lab=VCMI}
N 760 -410 760 -440 {lab=RMP}
N 760 -350 760 -320 {lab=VCMI}
N 830 -410 830 -440 {lab=RMP}
N 830 -350 830 -320 {lab=VCMI}
N 900 -410 900 -440 {lab=RMP}
N 900 -350 900 -320 {lab=VCMI}
N 970 -410 970 -440 {lab=RMP}
N 970 -350 970 -320 {lab=VCMI}
N 1040 -410 1040 -440 {lab=RMP}
N 1040 -350 1040 -320 {lab=VCMI}
N 1110 -410 1110 -440 {lab=RMP}
N 1110 -350 1110 -320 {lab=VCMI}
N 1180 -410 1180 -440 {lab=RMP}
N 1180 -350 1180 -320 {lab=VCMI}
N 1250 -410 1250 -440 {lab=RMP}
N 1250 -350 1250 -320 {lab=VCMI}
N 1320 -410 1320 -440 {lab=RMP}
N 1320 -350 1320 -320 {lab=VCMI}
N 1390 -410 1390 -440 {lab=RMP}
N 1390 -350 1390 -320 {lab=VCMI}
N 1460 -410 1460 -440 {lab=RMP}
N 1460 -350 1460 -320 {lab=VCMI}
N 1530 -410 1530 -440 {lab=RMP}
N 1530 -350 1530 -320 {lab=VCMI}
N 1600 -410 1600 -440 {lab=RMP}
N 1600 -350 1600 -320 {lab=VCMI}
N 1670 -410 1670 -440 {lab=RMP}
N 1670 -350 1670 -320 {lab=VCMI}
N 1740 -410 1740 -440 {lab=RMP}
N 1740 -350 1740 -320 {lab=VCMI}
N 200 -320 1740 -320 {lab=VCMI}
C {devices/lab_pin.sym} 1740 -320 0 1 {name=l96 sig_type=std_logic lab=VCMI}
T {CCP1 to CCP23: Cc, 23 units to VCMI: Ca Cb / (Ca + Cb + Cc) = 1/25 unit, 10 fF, 2.5e-3 of Ci1} 400 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 -440 3 0 {name=CBP model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {CBP: Cb, one unit as Ca} 1830 -500 0 0 0.2 0.2 {}
N 1910 -440 2400 -440 {lab=RBP}
C {devices/lab_pin.sym} 2000 -440 0 1 {name=l97 sig_type=std_logic lab=RBP}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -360 0 0 {name=MREP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2120 -390 2120 -440 {lab=RBP}
N 2120 -360 2180 -360 {lab=VSS}
C {devices/lab_pin.sym} 2180 -360 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 -360 0 0 {name=l99 sig_type=std_logic lab=PH1E}
N 2120 -330 2120 -270 {lab=VCMI}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l100 sig_type=std_logic lab=VCMI}
T {MREP: Cb bottom plate to VCMI, minimum W: 9 kOhm settles the 0.27 pF that Cb presents in 2.4 ns at ss_hot} 2060 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -360 0 0 {name=MRSP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2400 -390 2400 -440 {lab=RBP}
N 2400 -360 2460 -360 {lab=VSS}
C {devices/lab_pin.sym} 2460 -360 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 -360 0 0 {name=l102 sig_type=std_logic lab=PH2}
N 2400 -330 2400 -270 {lab=SUMN}
C {devices/lab_pin.sym} 2400 -270 0 1 {name=l103 sig_type=std_logic lab=SUMN}
T {MRSP: into the other summing node, for negative feedback, minimum W as MREP} 2340 -205 0 0 0.2 0.2 {}
N -980 350 -980 300 {lab=TN}
N -740 350 -740 300 {lab=TN}
N -980 410 -980 440 {lab=VINN}
N -980 440 -740 440 {lab=VINN}
N -740 440 -740 410 {lab=VINN}
N -980 380 -920 380 {lab=VSS}
C {devices/lab_pin.sym} -920 380 0 1 {name=l54 sig_type=std_logic lab=VSS}
N -740 380 -680 380 {lab=VDD}
C {devices/lab_pin.sym} -680 380 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1020 380 0 0 {name=l56 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} -780 380 0 0 {name=l57 sig_type=std_logic lab=PH1B}
T {MNINN: input gate, W = 2 settles the 2 pF Cs1 in under 5 ns} -1040 530 0 0 0.2 0.2 {}
T {MPINN: PMOS half, W = 4 at the lvt minimum L of 0.35 um, twice the NMOS} -1040 555 0 0 0.2 0.2 {}
N -860 440 -860 500 {lab=VINN}
N -860 500 -1100 500 {lab=VINN}
N -540 350 -540 300 {lab=TN}
N -300 350 -300 300 {lab=TN}
N -540 410 -540 440 {lab=VREFN}
N -540 440 -300 440 {lab=VREFN}
N -300 440 -300 410 {lab=VREFN}
N -540 380 -480 380 {lab=VSS}
C {devices/lab_pin.sym} -480 380 0 1 {name=l58 sig_type=std_logic lab=VSS}
N -300 380 -240 380 {lab=VDD}
C {devices/lab_pin.sym} -240 380 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 380 0 0 {name=l60 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -340 380 0 0 {name=l61 sig_type=std_logic lab=DPB}
T {MNDPN: DAC gate for Y = 1, W = 2: 2.1 kOhm at VREFP at ss_cold, 4.2 ns on the 2 pF Cs1} -600 530 0 0 0.2 0.2 {}
T {MPDPN: PMOS half, W = 4 at the lvt minimum L of 0.35 um, twice the NMOS} -600 555 0 0 0.2 0.2 {}
N -420 440 -420 490 {lab=VREFN}
C {devices/lab_pin.sym} -420 490 0 1 {name=l62 sig_type=std_logic lab=VREFN}
N -100 350 -100 300 {lab=TN}
N 140 350 140 300 {lab=TN}
N -100 410 -100 440 {lab=VREFP}
N -100 440 140 440 {lab=VREFP}
N 140 440 140 410 {lab=VREFP}
N -100 380 -40 380 {lab=VSS}
C {devices/lab_pin.sym} -40 380 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 140 380 200 380 {lab=VDD}
C {devices/lab_pin.sym} 200 380 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -140 380 0 0 {name=l65 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 100 380 0 0 {name=l66 sig_type=std_logic lab=DNB}
T {MNDNN: DAC gate for Y = 0, W = 2: 2.1 kOhm at VREFP at ss_cold, 4.2 ns on the 2 pF Cs1} -160 580 0 0 0.2 0.2 {}
T {MPDNN: PMOS half, W = 4 at the lvt minimum L of 0.35 um, twice the NMOS} -160 600 0 0 0.2 0.2 {}
N 20 440 20 490 {lab=VREFP}
C {devices/lab_pin.sym} 20 490 0 1 {name=l67 sig_type=std_logic lab=VREFP}
N -980 300 850 300 {lab=TN}
C {devices/lab_pin.sym} 300 300 0 1 {name=l68 sig_type=std_logic lab=TN}
T {CSN1 to CSN8: Cs1, 8 units of 250 fF} 330 250 0 0 0.2 0.2 {}
N 360 420 1340 420 {lab=BN}
C {devices/lab_pin.sym} 960 420 0 1 {name=l69 sig_type=std_logic lab=BN}
N 1080 470 1080 420 {lab=BN}
N 1080 500 1140 500 {lab=VSS}
C {devices/lab_pin.sym} 1140 500 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 500 0 0 {name=l71 sig_type=std_logic lab=PH1E}
T {MNEN: bottom plate to VCMI, opens first, W = 4: 0.45 kOhm at 0.45 V at ss_cold} 1020 650 0 0 0.2 0.2 {}
N 1080 530 1080 590 {lab=VCMI}
C {devices/lab_pin.sym} 1080 590 0 1 {name=l72 sig_type=std_logic lab=VCMI}
N 1340 470 1340 420 {lab=BN}
N 1340 500 1400 500 {lab=VSS}
C {devices/lab_pin.sym} 1400 500 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 500 0 0 {name=l74 sig_type=std_logic lab=PH2}
T {MNSN: bottom plate to the summing node, W = 4: 0.45 kOhm at 0.45 V at ss_cold, in series with the input gate} 1280 675 0 0 0.2 0.2 {}
N 1340 530 1340 580 {lab=SUMN}
N 1340 580 2800 580 {lab=SUMN}
N 1500 580 1500 200 {lab=SUMN}
N 1500 200 2695 200 {lab=SUMN}
N 1570 320 2800 320 {lab=OUTN}
T {CIN1 to CIN16: Ci1, 16 units of 250 fF} 1520 150 0 0 0.2 0.2 {}
N -980 810 -980 760 {lab=RTN}
N -740 810 -740 760 {lab=RTN}
N -980 870 -980 900 {lab=RESN}
N -980 900 -740 900 {lab=RESN}
N -740 900 -740 870 {lab=RESN}
N -980 840 -920 840 {lab=VSS}
C {devices/lab_pin.sym} -920 840 0 1 {name=l75 sig_type=std_logic lab=VSS}
N -740 840 -680 840 {lab=VDD}
C {devices/lab_pin.sym} -680 840 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1020 840 0 0 {name=l77 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} -780 840 0 0 {name=l78 sig_type=std_logic lab=PH1B}
T {MPRSN: PMOS half, W = 2 at the lvt minimum L of 0.35 um} -1040 1015 0 0 0.2 0.2 {}
N -860 900 -860 960 {lab=RESN}
N -860 960 -1100 960 {lab=RESN}
N -540 810 -540 760 {lab=RTN}
N -300 810 -300 760 {lab=RTN}
N -540 870 -540 900 {lab=VCM}
N -540 900 -300 900 {lab=VCM}
N -300 900 -300 870 {lab=VCM}
N -540 840 -480 840 {lab=VSS}
C {devices/lab_pin.sym} -480 840 0 1 {name=l79 sig_type=std_logic lab=VSS}
N -300 840 -240 840 {lab=VDD}
C {devices/lab_pin.sym} -240 840 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 840 0 0 {name=l81 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} -340 840 0 0 {name=l82 sig_type=std_logic lab=PH2B}
T {MPRCN: PMOS half, W = 2 at the lvt minimum L of 0.35 um} -600 1015 0 0 0.2 0.2 {}
N -420 900 -420 950 {lab=VCM}
C {devices/lab_pin.sym} -420 950 0 1 {name=l83 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -220 760 0 1 {name=l84 sig_type=std_logic lab=RTN}
T {MNRSN: int2 onto Ca in PH1, W = 1: 3.5 ns on 0.27 pF at ss_cold} -1040 990 0 0 0.2 0.2 {}
T {MNRCN: returns RTN to VCM in PH2, W = 1 as MNRSN} -600 990 0 0 0.2 0.2 {}
N -980 760 -130 760 {lab=RTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 760 1 0 {name=CAN model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {CAN: Ca, one unit of Ci1, so that the T follows Ci1 over the capacitor corners} -170 700 0 0 0.2 0.2 {}
N -70 760 1850 760 {lab=RMN}
C {devices/lab_pin.sym} 140 760 0 1 {name=l104 sig_type=std_logic lab=RMN}
C {sky130_fd_pr/nfet_01v8.sym} 20 840 0 0 {name=MRMN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 40 810 40 760 {lab=RMN}
N 40 840 100 840 {lab=VSS}
C {devices/lab_pin.sym} 100 840 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 840 0 0 {name=l106 sig_type=std_logic lab=PH1E}
N 40 870 40 930 {lab=VCMI}
C {devices/lab_pin.sym} 40 930 0 1 {name=l107 sig_type=std_logic lab=VCMI}
T {MRMN: RMN to VCMI in PH1E, minimum W: 63 ns on 7 pF at ss_hot, enough as RMN's level does not enter the charge passed} -20 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 820 0 0 {name=CCN1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 270 820 0 0 {name=CCN2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 820 0 0 {name=CCN3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 410 820 0 0 {name=CCN4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 820 0 0 {name=CCN5 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 820 0 0 {name=CCN6 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 820 0 0 {name=CCN7 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 690 820 0 0 {name=CCN8 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 820 0 0 {name=CCN9 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 830 820 0 0 {name=CCN10 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 820 0 0 {name=CCN11 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 970 820 0 0 {name=CCN12 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 820 0 0 {name=CCN13 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1110 820 0 0 {name=CCN14 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 820 0 0 {name=CCN15 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 820 0 0 {name=CCN16 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 820 0 0 {name=CCN17 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1390 820 0 0 {name=CCN18 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 820 0 0 {name=CCN19 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1530 820 0 0 {name=CCN20 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 820 0 0 {name=CCN21 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1670 820 0 0 {name=CCN22 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 820 0 0 {name=CCN23 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 200 790 200 760 {lab=RMN}
N 200 850 200 880 {lab=VCMI}
N 270 790 270 760 {lab=RMN}
N 270 850 270 880 {lab=VCMI}
N 340 790 340 760 {lab=RMN}
N 340 850 340 880 {lab=VCMI}
N 410 790 410 760 {lab=RMN}
N 410 850 410 880 {lab=VCMI}
N 480 790 480 760 {lab=RMN}
N 480 850 480 880 {lab=VCMI}
N 550 790 550 760 {lab=RMN}
N 550 850 550 880 {lab=VCMI}
N 620 790 620 760 {lab=RMN}
N 620 850 620 880 {lab=VCMI}
N 690 790 690 760 {lab=RMN}
N 690 850 690 880 {lab=VCMI}
N 760 790 760 760 {lab=RMN}
N 760 850 760 880 {lab=VCMI}
N 830 790 830 760 {lab=RMN}
N 830 850 830 880 {lab=VCMI}
N 900 790 900 760 {lab=RMN}
N 900 850 900 880 {lab=VCMI}
N 970 790 970 760 {lab=RMN}
N 970 850 970 880 {lab=VCMI}
N 1040 790 1040 760 {lab=RMN}
N 1040 850 1040 880 {lab=VCMI}
N 1110 790 1110 760 {lab=RMN}
N 1110 850 1110 880 {lab=VCMI}
N 1180 790 1180 760 {lab=RMN}
N 1180 850 1180 880 {lab=VCMI}
N 1250 790 1250 760 {lab=RMN}
N 1250 850 1250 880 {lab=VCMI}
N 1320 790 1320 760 {lab=RMN}
N 1320 850 1320 880 {lab=VCMI}
N 1390 790 1390 760 {lab=RMN}
N 1390 850 1390 880 {lab=VCMI}
N 1460 790 1460 760 {lab=RMN}
N 1460 850 1460 880 {lab=VCMI}
N 1530 790 1530 760 {lab=RMN}
N 1530 850 1530 880 {lab=VCMI}
N 1600 790 1600 760 {lab=RMN}
N 1600 850 1600 880 {lab=VCMI}
N 1670 790 1670 760 {lab=RMN}
N 1670 850 1670 880 {lab=VCMI}
N 1740 790 1740 760 {lab=RMN}
N 1740 850 1740 880 {lab=VCMI}
N 200 880 1740 880 {lab=VCMI}
C {devices/lab_pin.sym} 1740 880 0 1 {name=l108 sig_type=std_logic lab=VCMI}
T {CCN1 to CCN23: Cc, 23 units to VCMI: Ca Cb / (Ca + Cb + Cc) = 1/25 unit, 10 fF, 2.5e-3 of Ci1} 400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 760 3 0 {name=CBN model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {CBN: Cb, one unit as Ca} 1830 700 0 0 0.2 0.2 {}
N 1910 760 2400 760 {lab=RBN}
C {devices/lab_pin.sym} 2000 760 0 1 {name=l109 sig_type=std_logic lab=RBN}
C {sky130_fd_pr/nfet_01v8.sym} 2100 840 0 0 {name=MREN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2120 810 2120 760 {lab=RBN}
N 2120 840 2180 840 {lab=VSS}
C {devices/lab_pin.sym} 2180 840 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 840 0 0 {name=l111 sig_type=std_logic lab=PH1E}
N 2120 870 2120 930 {lab=VCMI}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l112 sig_type=std_logic lab=VCMI}
T {MREN: Cb bottom plate to VCMI, minimum W: 9 kOhm settles the 0.27 pF that Cb presents in 2.4 ns at ss_hot} 2060 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 840 0 0 {name=MRSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2400 810 2400 760 {lab=RBN}
N 2400 840 2460 840 {lab=VSS}
C {devices/lab_pin.sym} 2460 840 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 840 0 0 {name=l114 sig_type=std_logic lab=PH2}
N 2400 870 2400 930 {lab=SUMP}
C {devices/lab_pin.sym} 2400 930 0 1 {name=l115 sig_type=std_logic lab=SUMP}
T {MRSN: into the other summing node, for negative feedback, minimum W as MREN} 2340 995 0 0 0.2 0.2 {}

N 360 -870 360 -900 {lab=TP}
N 360 -810 360 -780 {lab=BP}
N 430 -870 430 -900 {lab=TP}
N 430 -810 430 -780 {lab=BP}
N 500 -870 500 -900 {lab=TP}
N 500 -810 500 -780 {lab=BP}
N 570 -870 570 -900 {lab=TP}
N 570 -810 570 -780 {lab=BP}
N 640 -870 640 -900 {lab=TP}
N 640 -810 640 -780 {lab=BP}
N 710 -870 710 -900 {lab=TP}
N 710 -810 710 -780 {lab=BP}
N 780 -870 780 -900 {lab=TP}
N 780 -810 780 -780 {lab=BP}
N 850 -870 850 -900 {lab=TP}
N 850 -810 850 -780 {lab=BP}
N 1570 -970 1570 -1000 {lab=SUMP}
N 1570 -910 1570 -880 {lab=OUTP}
N 1645 -970 1645 -1000 {lab=SUMP}
N 1645 -910 1645 -880 {lab=OUTP}
N 1720 -970 1720 -1000 {lab=SUMP}
N 1720 -910 1720 -880 {lab=OUTP}
N 1795 -970 1795 -1000 {lab=SUMP}
N 1795 -910 1795 -880 {lab=OUTP}
N 1870 -970 1870 -1000 {lab=SUMP}
N 1870 -910 1870 -880 {lab=OUTP}
N 1945 -970 1945 -1000 {lab=SUMP}
N 1945 -910 1945 -880 {lab=OUTP}
N 2020 -970 2020 -1000 {lab=SUMP}
N 2020 -910 2020 -880 {lab=OUTP}
N 2095 -970 2095 -1000 {lab=SUMP}
N 2095 -910 2095 -880 {lab=OUTP}
N 2170 -970 2170 -1000 {lab=SUMP}
N 2170 -910 2170 -880 {lab=OUTP}
N 2245 -970 2245 -1000 {lab=SUMP}
N 2245 -910 2245 -880 {lab=OUTP}
N 2320 -970 2320 -1000 {lab=SUMP}
N 2320 -910 2320 -880 {lab=OUTP}
N 2395 -970 2395 -1000 {lab=SUMP}
N 2395 -910 2395 -880 {lab=OUTP}
N 2470 -970 2470 -1000 {lab=SUMP}
N 2470 -910 2470 -880 {lab=OUTP}
N 2545 -970 2545 -1000 {lab=SUMP}
N 2545 -910 2545 -880 {lab=OUTP}
N 2620 -970 2620 -1000 {lab=SUMP}
N 2620 -910 2620 -880 {lab=OUTP}
N 2695 -970 2695 -1000 {lab=SUMP}
N 2695 -910 2695 -880 {lab=OUTP}
N 360 330 360 300 {lab=TN}
N 360 390 360 420 {lab=BN}
N 430 330 430 300 {lab=TN}
N 430 390 430 420 {lab=BN}
N 500 330 500 300 {lab=TN}
N 500 390 500 420 {lab=BN}
N 570 330 570 300 {lab=TN}
N 570 390 570 420 {lab=BN}
N 640 330 640 300 {lab=TN}
N 640 390 640 420 {lab=BN}
N 710 330 710 300 {lab=TN}
N 710 390 710 420 {lab=BN}
N 780 330 780 300 {lab=TN}
N 780 390 780 420 {lab=BN}
N 850 330 850 300 {lab=TN}
N 850 390 850 420 {lab=BN}
N 1570 230 1570 200 {lab=SUMN}
N 1570 290 1570 320 {lab=OUTN}
N 1645 230 1645 200 {lab=SUMN}
N 1645 290 1645 320 {lab=OUTN}
N 1720 230 1720 200 {lab=SUMN}
N 1720 290 1720 320 {lab=OUTN}
N 1795 230 1795 200 {lab=SUMN}
N 1795 290 1795 320 {lab=OUTN}
N 1870 230 1870 200 {lab=SUMN}
N 1870 290 1870 320 {lab=OUTN}
N 1945 230 1945 200 {lab=SUMN}
N 1945 290 1945 320 {lab=OUTN}
N 2020 230 2020 200 {lab=SUMN}
N 2020 290 2020 320 {lab=OUTN}
N 2095 230 2095 200 {lab=SUMN}
N 2095 290 2095 320 {lab=OUTN}
N 2170 230 2170 200 {lab=SUMN}
N 2170 290 2170 320 {lab=OUTN}
N 2245 230 2245 200 {lab=SUMN}
N 2245 290 2245 320 {lab=OUTN}
N 2320 230 2320 200 {lab=SUMN}
N 2320 290 2320 320 {lab=OUTN}
N 2395 230 2395 200 {lab=SUMN}
N 2395 290 2395 320 {lab=OUTN}
N 2470 230 2470 200 {lab=SUMN}
N 2470 290 2470 320 {lab=OUTN}
N 2545 230 2545 200 {lab=SUMN}
N 2545 290 2545 320 {lab=OUTN}
N 2620 230 2620 200 {lab=SUMN}
N 2620 290 2620 320 {lab=OUTN}
N 2695 230 2695 200 {lab=SUMN}
N 2695 290 2695 320 {lab=OUTN}
