G1 headroom with MIC at -50 mV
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
Vsrc SOURCE 0 0
xcap SOURCE MIC_BOARD capsule
xpmic MIC_BOARD MIC pad

xdut VDD VSS MIC OUTP OUTN VCM IB_G1 IB_A1 INIT preamp

* MIC hold, open until the rest point is known
Rhold MIC HOLD 1e18
Vhold HOLD 0 0

* first integrator input in PH1, both sides
Vph1 PH1 0 {vdd}
Vph1b PH1B 0 0
xtgpn OUTP PH1 CSP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgpp OUTP PH1B CSP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsp CSP BSP sky130_fd_pr__cap_mim_m3_1 W=22.1 L=22.1 MF=1
xbsp BSP PH1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgnn OUTN PH1 CSN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgnp OUTN PH1B CSN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsn CSN BSN sky130_fd_pr__cap_mim_m3_1 W=22.1 L=22.1 MF=1
xbsn BSN PH1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(MIC) v(xdut.ref)

* rest point
op
let rest = v(MIC)
let mic_rest_mv = 1000 * rest
set holdval = "$&rest"
print mic_rest_mv

* MIC 50 mV below its rest
alter Rhold = 1
alter Vhold dc = $holdval - 0.05
op
let mic_step_mv = 1000 * (v(MIC) - op1.rest)
print mic_step_mv

* least Vds - Vdsat over the transistors, INIT switches left out because they are off
let low = 10
set worst = none
let margin = abs(@m.xdut.xg1.xmb0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xg1.xmb0.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin xmb0 $&margin"
if margin < low
  let low = margin
  set worst = xmb0
end
let margin = abs(@m.xdut.xg1.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xg1.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin xmb1 $&margin"
if margin < low
  let low = margin
  set worst = xmb1
end
let margin = abs(@m.xdut.xg1.xmb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xg1.xmb2.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin xmb2 $&margin"
if margin < low
  let low = margin
  set worst = xmb2
end
let margin = abs(@m.xdut.xg1.xmbx.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xg1.xmbx.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin xmbx $&margin"
if margin < low
  let low = margin
  set worst = xmbx
end
let margin = abs(@m.xdut.xg1.xmct.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xg1.xmct.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin xmct $&margin"
if margin < low
  let low = margin
  set worst = xmct
end
let margin = abs(@m.xdut.xg1.xmns.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xg1.xmns.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin xmns $&margin"
if margin < low
  let low = margin
  set worst = xmns
end
let margin = abs(@m.xdut.xg1.xmnx.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xg1.xmnx.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin xmnx $&margin"
if margin < low
  let low = margin
  set worst = xmnx
end
let margin = abs(@m.xdut.xg1.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xg1.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin xmn1 $&margin"
if margin < low
  let low = margin
  set worst = xmn1
end
let margin = abs(@m.xdut.xg1.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xg1.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin xmn2 $&margin"
if margin < low
  let low = margin
  set worst = xmn2
end
let margin = abs(@m.xdut.xg1.xmc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xg1.xmc1.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin xmc1 $&margin"
if margin < low
  let low = margin
  set worst = xmc1
end
let margin = abs(@m.xdut.xg1.xmc2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xg1.xmc2.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin xmc2 $&margin"
if margin < low
  let low = margin
  set worst = xmc2
end
let margin = abs(@m.xdut.xg1.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xg1.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin xmpb $&margin"
if margin < low
  let low = margin
  set worst = xmpb
end
let margin = abs(@m.xdut.xg1.xmps.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xg1.xmps.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin xmps $&margin"
if margin < low
  let low = margin
  set worst = xmps
end
let margin = abs(@m.xdut.xg1.xmpn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xg1.xmpn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin xmpn $&margin"
if margin < low
  let low = margin
  set worst = xmpn
end
let margin = abs(@m.xdut.xg1.xmpx.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xg1.xmpx.msky130_fd_pr__pfet_01v8[vdsat])
echo "margin xmpx $&margin"
if margin < low
  let low = margin
  set worst = xmpx
end
let margin = abs(@m.xdut.xg1.xmtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xg1.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin xmtail $&margin"
if margin < low
  let low = margin
  set worst = xmtail
end
let margin = abs(@m.xdut.xg1.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xg1.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin xmp1 $&margin"
if margin < low
  let low = margin
  set worst = xmp1
end
let margin = abs(@m.xdut.xg1.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xg1.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin xmp2 $&margin"
if margin < low
  let low = margin
  set worst = xmp2
end
let margin = abs(@m.xdut.xg1.xmpc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xg1.xmpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin xmpc1 $&margin"
if margin < low
  let low = margin
  set worst = xmpc1
end
let margin = abs(@m.xdut.xg1.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xg1.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin xmpc2 $&margin"
if margin < low
  let low = margin
  set worst = xmpc2
end
let margin = abs(@m.xdut.xg1.xml1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xg1.xml1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin xml1 $&margin"
if margin < low
  let low = margin
  set worst = xml1
end
let margin = abs(@m.xdut.xg1.xml2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xg1.xml2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin xml2 $&margin"
if margin < low
  let low = margin
  set worst = xml2
end
let margin = abs(@m.xdut.xg1.xmcl1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xg1.xmcl1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin xmcl1 $&margin"
if margin < low
  let low = margin
  set worst = xmcl1
end
let margin = abs(@m.xdut.xg1.xmcl2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xg1.xmcl2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin xmcl2 $&margin"
if margin < low
  let low = margin
  set worst = xmcl2
end
let margin = abs(@m.xdut.xg1.xmcm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xg1.xmcm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin xmcm1 $&margin"
if margin < low
  let low = margin
  set worst = xmcm1
end
let margin = abs(@m.xdut.xg1.xmcm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xg1.xmcm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin xmcm2 $&margin"
if margin < low
  let low = margin
  set worst = xmcm2
end
let min_margin_mv = 1000 * low
print min_margin_mv
echo "least margin in $worst"
.endc
.end
