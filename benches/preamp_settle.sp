Preamp settling at each sampling edge, int1 clocked with a fixed DAC pattern
.include fixture.inc
.include ../spice/preamp.spice

.param period = 390.625n

Vdd vdd_board 0 {vdd}
Xpad_vdd vdd_board VDD pad
Xpad_vss 0 VSS pad

Xref VCM VCMI VREFP VREFN references
Ib_g1 vdd_board IB_G1 5u
Ib_a1 vdd_board IB_A1 5u
Ib_ota1 vdd_board IB_OTA1 5u
Vinit INIT 0 0

Vclk clk_board 0 pulse(0 {vdd} 205n 1n 1n {period/2 - 1n} {period})
Rclk clk_board clk_driver 50
Xpad_clk clk_driver CLK pad

* Capsule with the converter's 10 kHz tone
Vsource source 0 sin(0 0.1795 10k 0)
Xcapsule source mic_board capsule
Xpad_mic mic_board MIC pad
Xpreamp VDD VSS MIC VINP VINN VCM IB_G1 IB_A1 INIT preamp
Cwire_vinp VINP VSS 20f
Cwire_vinn VINN VSS 20f

* First integrator, clocked, with its OTA and the second integrator's sampling capacitors
Xclkgen VDD VSS CLK YDAC PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CMP DP DPB DN DNB clkgen
Xint1 VDD VSS VINP VINN S1P S1N O1P O1N VCM VCMI VREFP VREFN VCM VCM
+ PH1 PH1B PH1E PH2 PH2B DP DPB DN DNB int1_sc
Xota1 VDD VSS S1N S1P O1P O1N O1P O1N VCM IB_OTA1 PH1 PH1B PH2 PH2B ota
Cs2p O1P VCMI 0.25p
Cs2n O1N VCMI 0.25p
Xdecap VDD VSS decap

* Fixed DAC pattern into clkgen's Y, changed early in PH1, as in the isolation bench
Vdac YDAC 0 pwl(0 0 255n 0 256n {vdd} 646n {vdd} 647n 0 1036n 0 1037n {vdd} 1427n {vdd} 1428n {vdd}
+ 1818n {vdd} 1819n 0 2208n 0 2209n {vdd} 2599n {vdd} 2600n 0 2990n 0 2991n 0 3380n 0 3381n {vdd}
+ 3771n {vdd} 3772n 0 4161n 0 4162n {vdd} 4552n {vdd} 4553n 0 4943n 0 4944n {vdd} 5333n {vdd} 5334n 0)

.option rshunt=1e11
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

* Start int1 near its settled point; OTA1's CMFB node has no DC path
.ic v(o1p)=0.9 v(o1n)=0.9 v(s1p)=0.45 v(s1n)=0.45 v(xota1.cmc)=0.6

.control
set num_threads=1
save v(vinp) v(vinn) v(ph1e)
tran 0.5n 5.6u
let tran_points = length(time)
print tran_points

* Error of each sample against the preamp output settled at the ends of the PH2 halves around it.
* Cs1 is off the preamp in PH2, so the output has settled there, and the tone moves it by a
* straight line over one cycle.
let vd = v(vinp) - v(vinn)
let half = vecmax(v(ph1e)) / 2
let k = 1
let worst = 0
let sumsq = 0
while k < 13
  let tfrom = 205n + k * 390.625n + 165n
  let tph1e = -1
  meas tran tph1e when v(ph1e)=$&half fall=1 from=$&tfrom
  let tprev = 205n + k * 390.625n - 2n
  let tnext = tprev + 390.625n
  meas tran vprev find vd at=$&tprev
  meas tran vnext find vd at=$&tnext
  meas tran vsample find vd at=$&tph1e
  let settled = vprev + (vnext - vprev) * (tph1e - tprev) / (tnext - tprev)
  let error = 1e6 * (vsample - settled)
  echo "cycle $&k sample $&vsample V error $&error uV"
  if abs(error) > worst
    let worst = abs(error)
  end
  let sumsq = sumsq + error * error
  let k = k + 1
end
let settle_worst_uv = worst
let settle_rms_uv = sqrt(sumsq / 12)
print settle_worst_uv settle_rms_uv
.endc
.end
