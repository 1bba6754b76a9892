Settling of both integrators in PH2, with their own OTAs, on the first integrator's largest step
.include fixture.inc

* Supply, references, bias
Vdd vdd 0 {vdd}
Xref vcm vcmi vrefp vrefn references
Ib1 vdd ib1 5u
Ib2 vdd ib2 2u

* Input 0.35 V differential behind the preamp's 200 ohm, DAC at Y = 0: the largest step of the loop
.param vin_diff=0.35
Vinp vinp_src 0 {0.9 + vin_diff/2}
Vinn vinn_src 0 {0.9 - vin_diff/2}
Rinp vinp_src vinp 200
Rinn vinn_src vinn 200

* Bench phases: PH1 samples to 150 ns, PH1E opens 0.5 ns early, PH2 transfers for t2 after a 3 ns gap
.param t2=189n
.param tr=0.2n
Vph1 ph1 0 pwl(0 {vdd} 150n {vdd} {150n+tr} 0)
Vph1b ph1b 0 pwl(0 0 150n 0 {150n+tr} {vdd})
Vph1e ph1e 0 pwl(0 {vdd} 149.5n {vdd} {149.5n+tr} 0)
Vph2 ph2 0 pwl(0 0 153n 0 {153n+tr} {vdd} {153n+t2} {vdd} {153n+t2+tr} 0)
Vph2b ph2b 0 pwl(0 {vdd} 153n {vdd} {153n+tr} 0 {153n+t2} 0 {153n+t2+tr} {vdd})
Vdn dn 0 pwl(0 0 153n 0 {153n+tr} {vdd} {153n+t2} {vdd} {153n+t2+tr} 0)
Vdnb dnb 0 pwl(0 {vdd} 153n {vdd} {153n+tr} 0 {153n+t2} 0 {153n+t2+tr} {vdd})
Vdp dp 0 0
Vdpb dpb 0 {vdd}

* Both integrators as in the modulator
Xint1 vdd 0 vinp vinn s1p s1n o1p o1n vcm vcmi vrefp vrefn o2p o2n
+ ph1 ph1b ph1e ph2 ph2b dp dpb dn dnb int1_sc
Xota1 vdd 0 s1n s1p o1p o1n o1p o1n vcm ib1 ph1 ph1b ph2 ph2b ota
Xint2 vdd 0 o1p o1n s2p s2n o2p o2n vcmi vrefp vrefn
+ ph1 ph1b ph1e ph2 dp dpb dn dnb int2_sc
Xota2 vdd 0 s2n s2p o2p o2n o2p o2n vcm ib2 ph1 ph1b ph2 ph2b ota

* Wire-load estimates, as in the modulator
Cws1p s1p 0 10f
Cws1n s1n 0 10f
Cws2p s2p 0 10f
Cws2n s2n 0 10f
Cwo1p o1p 0 20f
Cwo1n o1n 0 20f
Cwo2p o2p 0 30f
Cwo2n o2n 0 30f

* Operating point only: the summing nodes and the CMFB gates have no DC path in a phase,
* so these 1 Gohm paths set their start. They move nothing in 2 us.
Rs1p s1p vcmi 1e9
Rs1n s1n vcmi 1e9
Rs2p s2p vcmi 1e9
Rs2n s2n vcmi 1e9
Ecm1 cm1 0 vol='(v(o1p)+v(o1n))/2 + v(xota1.vbn) - v(vcm)'
Rcm1 cm1 xota1.cmc 1e9
Ecm2 cm2 0 vol='(v(o2p)+v(o2n))/2 + v(xota2.vbn) - v(vcm)'
Rcm2 cm2 xota2.cmc 1e9

.control
set num_threads=1
save v(o1p) v(o1n) v(o2p) v(o2n)

* Transfer of the clock budget, then one long enough to be final
alterparam t2=189n
reset
tran 0.1n 345n
meas tran start_p find v(o1p) at=149n
meas tran start_n find v(o1n) at=149n
meas tran end_p find v(o1p) at=341.5n
meas tran end_n find v(o1n) at=341.5n
let step_short = (end_p - end_n) - (start_p - start_n)
set short = "$&step_short"
meas tran int2_start_p find v(o2p) at=149n
meas tran int2_start_n find v(o2n) at=149n
meas tran int2_end_p find v(o2p) at=341.5n
meas tran int2_end_n find v(o2n) at=341.5n
let int2_step_short = (int2_end_p - int2_end_n) - (int2_start_p - int2_start_n)
set short2 = "$&int2_step_short"
alterparam t2=2u
reset
tran 0.1n 2.15u
meas tran final_p find v(o1p) at=2.15u
meas tran final_n find v(o1n) at=2.15u
meas tran start2_p find v(o1p) at=149n
meas tran start2_n find v(o1n) at=149n
let step_final = (final_p - final_n) - (start2_p - start2_n)
let step_mv = 1000*step_final
let settle_error_ppm = 1e6*abs($short - step_final)/abs(step_final)
meas tran int2_final_p find v(o2p) at=2.15u
meas tran int2_final_n find v(o2n) at=2.15u
meas tran int2_start2_p find v(o2p) at=149n
meas tran int2_start2_n find v(o2n) at=149n
let int2_step_final = (int2_final_p - int2_final_n) - (int2_start2_p - int2_start2_n)
let int2_step_mv = 1000*int2_step_final
let int2_settle_error_ppm = 1e6*abs($short2 - int2_step_final)/abs(int2_step_final)
print step_mv settle_error_ppm int2_step_mv int2_settle_error_ppm
.endc
.end
