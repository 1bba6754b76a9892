OTA DC gain, held at its output by an ideal high-gain loop
.include fixture.inc

* Supply, bias and common mode
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Ib vdd ib 5u

* Frozen PH2, the transfer phase
Vph1 ph1 0 0
Vph1b ph1b 0 {vdd}
Vph2 ph2 0 {vdd}
Vph2b ph2b 0 0

* Ideal loop that sets the differential output to the target, inputs about VCMI
Vtgt tgt 0 0
Einp inp 0 vol='0.45 + 0.5*(v(tgt) - (v(outp)-v(outn)))*1e4'
Einn inn 0 vol='0.45 - 0.5*(v(tgt) - (v(outp)-v(outn)))*1e4'
Xdut vdd 0 inp inn outp outn outp outn vcm ib ph1 ph1b ph2 ph2b ota

* Common-mode loop closed at DC through the CMFB gate, which floats in a frozen phase
Ecm cm 0 vol='(v(outp)+v(outn))/2 + v(xdut.vbn) - v(vcm)'
Rcm cm xdut.cmc 1e9

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
dc Vtgt -0.2 0.2 0.4
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let dvo = vod[1] - vod[0]
let dvi = vid[1] - vid[0]
let dc_gain_db = db(dvo/dvi)
let out_cm_mv = 1000*(v(outp)[1] + v(outn)[1])/2
print dc_gain_db out_cm_mv
.endc
.end
