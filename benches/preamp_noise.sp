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

* replica of one input's clamp, for g0
Vjr JR 0 0
xjra1 JR JA sky130_fd_pr__diode_pd2nw_05v5 area=0.2025 perim=1.8 rs_int=0
xjra2 JA 0 sky130_fd_pr__diode_pd2nw_05v5 area=0.2025 perim=1.8 rs_int=0
xjrb2 0 JR sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 rs_int=0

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

* g0 of one input's clamp
op
let ga1 = @d.xjra1.dsky130_fd_pr__diode_pd2nw_05v5[gd]
let ga2 = @d.xjra2.dsky130_fd_pr__diode_pd2nw_05v5[gd]
let gb2 = @d.xjrb2.dsky130_fd_pr__diode_pw2nd_05v5[gd]
let g0 = ga1 * ga2 / (ga1 + ga2) + gb2
let rj = 1 / g0
let g0_ps = g0 * 1e12
print g0_ps
set rjval = "$&rj"

* transfer from MIC to the output
ac dec 40 20 20k
let h2 = mag((v(OUTP) - v(OUTN)) / v(MIC))^2

* amplifier alone, then with the junction resistors
noise v(OUTP, OUTN) Vsrc dec 40 20 20k
alter Rjp = $rjval
alter Rjn = $rjval
noise v(OUTP, OUTN) Vsrc dec 40 20 20k

* integrate the input-referred spectra
let x = real(noise1.frequency)
let n = length(x)
let ya = noise1.onoise_spectrum^2 / ac1.h2
let yb = noise3.onoise_spectrum^2 / ac1.h2
let dx = x[1,n-1] - x[0,n-2]
let ta = dx * (ya[1,n-1] + ya[0,n-2]) / 2
let tb = dx * (yb[1,n-1] + yb[0,n-2]) / 2
let area_amp = mean(ta) * (n - 1)
let area_all = mean(tb) * (n - 1)
let vn_uvrms = 1e6 * sqrt(area_all)
let vn_amp_uvrms = 1e6 * sqrt(area_amp)
let vn_junction_uvrms = 1e6 * sqrt(area_all - area_amp)
print vn_uvrms vn_amp_uvrms vn_junction_uvrms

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
