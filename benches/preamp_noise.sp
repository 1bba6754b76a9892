Preamp input-referred noise
.include fixture.inc
.include ../spice/preamp.spice

* supplies through the package pads
Vdd VDDB 0 {vdd}
xpvdd VDDB VDD pad
Vss VSSB 0 0
xpvss VSSB VSS pad
xref VCM VCMI VREFP VREFN references
Ibg1 VDDB IB_G1 5u
Iba1 VDDB IB_A1 5u
Vinit INIT 0 0

.option rshunt=1e13

* capsule and its pad
Vsrc SOURCE 0 dc 0 ac 1
xcap SOURCE MIC_BOARD capsule
xpmic MIC_BOARD MIC pad

xdut VDD VSS MIC OUTP OUTN VCM IB_G1 IB_A1 INIT preamp

* zero-bias junction noise, 1/g0 across each input's diodes
Rjp MIC VSS 1e18
Rjn xdut.ref VSS 1e18

* replica of one input's clamp and INIT switch, for g0: six pd2nw toward VSS, and from VSS one pw2nd
* with five pd2nw above it
Vjr JR 0 0
xjd1 JR JD1 sky130_fd_pr__diode_pd2nw_05v5 area=0.2025 perim=1.8 rs_int=0
xjd2 JD1 JD2 sky130_fd_pr__diode_pd2nw_05v5 area=0.2025 perim=1.8 rs_int=0
xjd3 JD2 JD3 sky130_fd_pr__diode_pd2nw_05v5 area=0.2025 perim=1.8 rs_int=0
xjd4 JD3 JD4 sky130_fd_pr__diode_pd2nw_05v5 area=0.2025 perim=1.8 rs_int=0
xjd5 JD4 JD5 sky130_fd_pr__diode_pd2nw_05v5 area=0.2025 perim=1.8 rs_int=0
xjd6 JD5 0 sky130_fd_pr__diode_pd2nw_05v5 area=0.2025 perim=1.8 rs_int=0
xju1 0 JU1 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 rs_int=0
xju2 JU1 JU2 sky130_fd_pr__diode_pd2nw_05v5 area=0.2025 perim=1.8 rs_int=0
xju3 JU2 JU3 sky130_fd_pr__diode_pd2nw_05v5 area=0.2025 perim=1.8 rs_int=0
xju4 JU3 JU4 sky130_fd_pr__diode_pd2nw_05v5 area=0.2025 perim=1.8 rs_int=0
xju5 JU4 JU5 sky130_fd_pr__diode_pd2nw_05v5 area=0.2025 perim=1.8 rs_int=0
xju6 JU5 JR sky130_fd_pr__diode_pd2nw_05v5 area=0.2025 perim=1.8 rs_int=0
* the INIT switch's drain junction as a diode of its drain area, and the off channels of the MIC and
* REF switches, which differ in length
xji 0 JR sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42 rs_int=0
xjm JR 0 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vjr2 JR2 0 0
xjm2 JR2 0 0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* First integrator as the load, held in PH1 with DC phase levels. PH1 is where the preamp
* charges Cs1, so it is the heavier phase, and an AC analysis cannot clock the switches.
Vph1 PH1 0 {vdd}
Vph1b PH1B 0 0
Vph2 PH2 0 0
Vph2b PH2B 0 {vdd}
Vdp DP 0 0
Vdpb DPB 0 {vdd}
Vdn DN 0 0
Vdnb DNB 0 {vdd}
* OTA1 is left out: in PH1 its virtual ground holds the summing nodes at VCMI and its outputs
* rest at VCM, so those nodes go to the references. The resonator inputs rest at VCM as well.
Xint1 VDD VSS OUTP OUTN VCMI VCMI VCM VCM VCM VCMI VREFP VREFN VCM VCM
+ PH1 PH1B PH1 PH2 PH2B DP DPB DN DNB int1_sc

.control
set num_threads=1

* g0 of one input's clamp: each stack's series conductance, the switch's junction and channel
op
let gd1 = @d.xjd1.dsky130_fd_pr__diode_pd2nw_05v5[gd]
let gd2 = @d.xjd2.dsky130_fd_pr__diode_pd2nw_05v5[gd]
let gd3 = @d.xjd3.dsky130_fd_pr__diode_pd2nw_05v5[gd]
let gd4 = @d.xjd4.dsky130_fd_pr__diode_pd2nw_05v5[gd]
let gd5 = @d.xjd5.dsky130_fd_pr__diode_pd2nw_05v5[gd]
let gd6 = @d.xjd6.dsky130_fd_pr__diode_pd2nw_05v5[gd]
let gu1 = @d.xju1.dsky130_fd_pr__diode_pw2nd_05v5[gd]
let gu2 = @d.xju2.dsky130_fd_pr__diode_pd2nw_05v5[gd]
let gu3 = @d.xju3.dsky130_fd_pr__diode_pd2nw_05v5[gd]
let gu4 = @d.xju4.dsky130_fd_pr__diode_pd2nw_05v5[gd]
let gu5 = @d.xju5.dsky130_fd_pr__diode_pd2nw_05v5[gd]
let gu6 = @d.xju6.dsky130_fd_pr__diode_pd2nw_05v5[gd]
let gi = @d.xji.dsky130_fd_pr__diode_pw2nd_05v5[gd]
let gm_off = @m.xjm.msky130_fd_pr__nfet_01v8[gds]
let gm_off_ref = @m.xjm2.msky130_fd_pr__nfet_01v8[gds]
let g_down = 1 / (1 / gd1 + 1 / gd2 + 1 / gd3 + 1 / gd4 + 1 / gd5 + 1 / gd6)
let g_up = 1 / (1 / gu1 + 1 / gu2 + 1 / gu3 + 1 / gu4 + 1 / gu5 + 1 / gu6)
let g0 = g_down + g_up + gi + gm_off
let g0_ref = g_down + g_up + gi + gm_off_ref
let rj = 1 / g0
let rj_ref = 1 / g0_ref
let g0_ps = g0 * 1e12
let g0_ref_ps = g0_ref * 1e12
let g_stacks_ps = (g_down + g_up) * 1e12
let g_init_ps = (gi + gm_off) * 1e12
print g0_ps g0_ref_ps g_stacks_ps g_init_ps
set rjval = "$&rj"
set rjrefval = "$&rj_ref"

* transfer from MIC to the output
ac dec 40 20 20k
let h2 = mag((v(OUTP) - v(OUTN)) / v(MIC))^2

* amplifier alone, then with the junction resistors of both inputs, then of MIC alone
noise v(OUTP, OUTN) Vsrc dec 40 20 20k
alter Rjp = $rjval
alter Rjn = $rjrefval
noise v(OUTP, OUTN) Vsrc dec 40 20 20k
alter Rjn = 1e18
noise v(OUTP, OUTN) Vsrc dec 40 20 20k
alter Rjn = $rjrefval

* integrate the input-referred spectra
let x = real(noise1.frequency)
let n = length(x)
let dx = x[1,n-1] - x[0,n-2]
let ya = noise1.onoise_spectrum^2 / ac1.h2
let yb = noise3.onoise_spectrum^2 / ac1.h2
let yc = noise5.onoise_spectrum^2 / ac1.h2
let ta = dx * (ya[1,n-1] + ya[0,n-2]) / 2
let tb = dx * (yb[1,n-1] + yb[0,n-2]) / 2
let tc = dx * (yc[1,n-1] + yc[0,n-2]) / 2
let area_amp = mean(ta) * (n - 1)
let area_all = mean(tb) * (n - 1)
let area_mic = mean(tc) * (n - 1)
let vn_uvrms = 1e6 * sqrt(area_all)
let vn_amp_uvrms = 1e6 * sqrt(area_amp)
let vn_junction_uvrms = 1e6 * sqrt(area_all - area_amp)
let vn_junction_mic_uvrms = 1e6 * sqrt(area_mic - area_amp)
let vn_junction_ref_uvrms = 1e6 * sqrt(area_all - area_mic)
print vn_uvrms vn_amp_uvrms vn_junction_uvrms vn_junction_mic_uvrms vn_junction_ref_uvrms

* amplifier share by device group, as fractions of the integrated output noise
alter Rjp = 1e18
alter Rjn = 1e18
set sqrnoise
noise v(OUTP, OUTN) Vsrc dec 40 20 20k 1
unset sqrnoise
let g1_sinks = onoise_total.m.xdut.xg1.xmn1.msky130_fd_pr__nfet_01v8 + onoise_total.m.xdut.xg1.xmn2.msky130_fd_pr__nfet_01v8
let g1_rd = onoise_total_r.xdut.xg1.xrd1a.x0.rbody + onoise_total_r.xdut.xg1.xrd1b.x0.rbody + onoise_total_r.xdut.xg1.xrd1c.x0.rbody + onoise_total_r.xdut.xg1.xrd1d.x0.rbody + onoise_total_r.xdut.xg1.xrd2a.x0.rbody + onoise_total_r.xdut.xg1.xrd2b.x0.rbody + onoise_total_r.xdut.xg1.xrd2c.x0.rbody + onoise_total_r.xdut.xg1.xrd2d.x0.rbody
let g1_rs = onoise_total_r.xdut.xg1.xrsp1.x0.rbody + onoise_total_r.xdut.xg1.xrsp2.x0.rbody + onoise_total_r.xdut.xg1.xrsp3.x0.rbody + onoise_total_r.xdut.xg1.xrsp4.x0.rbody + onoise_total_r.xdut.xg1.xrsn1.x0.rbody + onoise_total_r.xdut.xg1.xrsn2.x0.rbody + onoise_total_r.xdut.xg1.xrsn3.x0.rbody + onoise_total_r.xdut.xg1.xrsn4.x0.rbody
let g1_pair = onoise_total.m.xdut.xg1.xmp1.msky130_fd_pr__pfet_01v8_lvt + onoise_total.m.xdut.xg1.xmp2.msky130_fd_pr__pfet_01v8_lvt
let g1_loads = onoise_total.m.xdut.xg1.xml1.msky130_fd_pr__pfet_01v8_lvt + onoise_total.m.xdut.xg1.xml2.msky130_fd_pr__pfet_01v8_lvt
let g1_cascodes = onoise_total.m.xdut.xg1.xmc1.msky130_fd_pr__nfet_01v8 + onoise_total.m.xdut.xg1.xmc2.msky130_fd_pr__nfet_01v8 + onoise_total.m.xdut.xg1.xmpc1.msky130_fd_pr__pfet_01v8_lvt + onoise_total.m.xdut.xg1.xmpc2.msky130_fd_pr__pfet_01v8_lvt
let a1_first = onoise_total.m.xdut.xa1.xm1.msky130_fd_pr__nfet_01v8_lvt + onoise_total.m.xdut.xa1.xm2.msky130_fd_pr__nfet_01v8_lvt + onoise_total.m.xdut.xa1.xm3.msky130_fd_pr__pfet_01v8 + onoise_total.m.xdut.xa1.xm4.msky130_fd_pr__pfet_01v8
let r1 = onoise_total_r.xdut.xfb.xr1p.x0.rbody + onoise_total_r.xdut.xfb.xr1n.x0.rbody
let flicker = onoise_total.m.xdut.xg1.xmn1.msky130_fd_pr__nfet_01v8.1overf + onoise_total.m.xdut.xg1.xmn2.msky130_fd_pr__nfet_01v8.1overf + onoise_total.m.xdut.xg1.xmp1.msky130_fd_pr__pfet_01v8_lvt.1overf + onoise_total.m.xdut.xg1.xmp2.msky130_fd_pr__pfet_01v8_lvt.1overf + onoise_total.m.xdut.xa1.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf + onoise_total.m.xdut.xa1.xm2.msky130_fd_pr__nfet_01v8_lvt.1overf + onoise_total.m.xdut.xa1.xm3.msky130_fd_pr__pfet_01v8.1overf + onoise_total.m.xdut.xa1.xm4.msky130_fd_pr__pfet_01v8.1overf
let rest = onoise_total - g1_sinks - g1_rd - g1_rs - g1_pair - g1_loads - g1_cascodes - a1_first - r1
let share_g1_sinks_pct = 100 * g1_sinks / onoise_total
let share_g1_rd_pct = 100 * g1_rd / onoise_total
let share_g1_rs_pct = 100 * g1_rs / onoise_total
let share_g1_pair_pct = 100 * g1_pair / onoise_total
let share_g1_loads_pct = 100 * g1_loads / onoise_total
let share_g1_cascodes_pct = 100 * g1_cascodes / onoise_total
let share_a1_first_stage_pct = 100 * a1_first / onoise_total
let share_r1_pct = 100 * r1 / onoise_total
let share_rest_pct = 100 * rest / onoise_total
let share_flicker_listed_pct = 100 * flicker / onoise_total
print share_g1_sinks_pct share_g1_rd_pct share_g1_rs_pct share_g1_pair_pct share_g1_loads_pct share_g1_cascodes_pct
print share_a1_first_stage_pct share_r1_pct share_rest_pct share_flicker_listed_pct
alter Rjp = $rjval
alter Rjn = $rjrefval

* write the gain and the input-referred densities for the datasheet
setplot new
let frequency = real(noise1.frequency)
let gain_db = 10 * log10(ac1.h2)
let density_amp_nv = 1e9 * sqrt(noise1.onoise_spectrum^2 / ac1.h2)
let density_all_nv = 1e9 * sqrt(noise3.onoise_spectrum^2 / ac1.h2)
setscale frequency
set wr_singlescale
set wr_vecnames
wrdata preamp_noise_curves.txt gain_db density_amp_nv density_all_nv
unset wr_singlescale
unset wr_vecnames
.endc
.end
