OTA gain and headroom at the centre and at 0.35 V a side, gain at 0.4 V a side
.include fixture.inc

* OTA held at a set differential output by an ideal high-gain loop
Vddc vddc 0 {vdd}
Vcmc c_vcm 0 0.9
Ibc vddc c_ib 5u
Vtgt c_tgt 0 0
Einpc c_inp 0 vol='0.45 + 0.5*(v(c_tgt) - (v(c_outp)-v(c_outn)))'
Einnc c_inn 0 vol='0.45 - 0.5*(v(c_tgt) - (v(c_outp)-v(c_outn)))'
Vc_ph1 c_ph1 0 0
Vc_ph1b c_ph1b 0 {vdd}
Vc_ph2 c_ph2 0 {vdd}
Vc_ph2b c_ph2b 0 0
Xotac vddc 0 c_inp c_inn c_outp c_outn c_outp c_outn c_vcm c_ib c_ph1 c_ph1b c_ph2 c_ph2b ota
Ecmc c_cm 0 vol='(v(c_outp)+v(c_outn))/2 + v(xotac.vbn) - v(c_vcm)'
Rcmc c_cm xotac.cmc 1e9

.control
set num_threads=1

* OTA gain, headroom and current, centre and a full swing of 0.35 V a side
alter vtgt dc=0.02
op
let ota_gain_db = 20*log10(0.02/abs(v(c_inp) - v(c_inn)))
let ota_idd_ua = -i(vddc)*1e6
let low_centre = 10
let mg = abs(@m.xotac.xmnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotac.xmnb.msky130_fd_pr__nfet_01v8[vdsat])
let low_centre = (low_centre + mg)/2 - abs(low_centre - mg)/2
let mg = abs(@m.xotac.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotac.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
let low_centre = (low_centre + mg)/2 - abs(low_centre - mg)/2
let mg = abs(@m.xotac.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotac.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
let low_centre = (low_centre + mg)/2 - abs(low_centre - mg)/2
let mg = abs(@m.xotac.xmnc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotac.xmnc.msky130_fd_pr__nfet_01v8[vdsat])
let low_centre = (low_centre + mg)/2 - abs(low_centre - mg)/2
let mg = abs(@m.xotac.xmnr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotac.xmnr.msky130_fd_pr__nfet_01v8[vdsat])
let low_centre = (low_centre + mg)/2 - abs(low_centre - mg)/2
let mg = abs(@m.xotac.xmnsp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotac.xmnsp.msky130_fd_pr__nfet_01v8[vdsat])
let low_centre = (low_centre + mg)/2 - abs(low_centre - mg)/2
let mg = abs(@m.xotac.xmnsn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotac.xmnsn.msky130_fd_pr__nfet_01v8[vdsat])
let low_centre = (low_centre + mg)/2 - abs(low_centre - mg)/2
let mg = abs(@m.xotac.xmncp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotac.xmncp.msky130_fd_pr__nfet_01v8[vdsat])
let low_centre = (low_centre + mg)/2 - abs(low_centre - mg)/2
let mg = abs(@m.xotac.xmncn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotac.xmncn.msky130_fd_pr__nfet_01v8[vdsat])
let low_centre = (low_centre + mg)/2 - abs(low_centre - mg)/2
let mg = abs(@m.xotac.xmpb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmpb.msky130_fd_pr__pfet_01v8[vdsat])
let low_centre = (low_centre + mg)/2 - abs(low_centre - mg)/2
let mg = abs(@m.xotac.xmpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmpc.msky130_fd_pr__pfet_01v8[vdsat])
let low_centre = (low_centre + mg)/2 - abs(low_centre - mg)/2
let mg = abs(@m.xotac.xmp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmp3.msky130_fd_pr__pfet_01v8[vdsat])
let low_centre = (low_centre + mg)/2 - abs(low_centre - mg)/2
let mg = abs(@m.xotac.xmp4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmp4.msky130_fd_pr__pfet_01v8[vdsat])
let low_centre = (low_centre + mg)/2 - abs(low_centre - mg)/2
let mg = abs(@m.xotac.xmpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmpt.msky130_fd_pr__pfet_01v8[vdsat])
let low_centre = (low_centre + mg)/2 - abs(low_centre - mg)/2
let mg = abs(@m.xotac.xmpsp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmpsp.msky130_fd_pr__pfet_01v8[vdsat])
let low_centre = (low_centre + mg)/2 - abs(low_centre - mg)/2
let mg = abs(@m.xotac.xmpsn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmpsn.msky130_fd_pr__pfet_01v8[vdsat])
let low_centre = (low_centre + mg)/2 - abs(low_centre - mg)/2
let mg = abs(@m.xotac.xmpcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmpcp.msky130_fd_pr__pfet_01v8[vdsat])
let low_centre = (low_centre + mg)/2 - abs(low_centre - mg)/2
let mg = abs(@m.xotac.xmpcn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmpcn.msky130_fd_pr__pfet_01v8[vdsat])
let low_centre = (low_centre + mg)/2 - abs(low_centre - mg)/2
let mg = abs(@m.xotac.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xotac.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let low_centre = (low_centre + mg)/2 - abs(low_centre - mg)/2
let mg = abs(@m.xotac.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xotac.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let low_centre = (low_centre + mg)/2 - abs(low_centre - mg)/2
print ota_gain_db ota_idd_ua
set centre_margin = "$&low_centre"
alter vtgt dc=0.7
op
let ota_gain_swing_db = 20*log10(0.7/abs(v(c_inp) - v(c_inn)))
let ota_out_high_v = v(c_outp)
let ota_out_low_v = v(c_outn)
let low_swing = 10
let mg = abs(@m.xotac.xmnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotac.xmnb.msky130_fd_pr__nfet_01v8[vdsat])
let low_swing = (low_swing + mg)/2 - abs(low_swing - mg)/2
let mg = abs(@m.xotac.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotac.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
let low_swing = (low_swing + mg)/2 - abs(low_swing - mg)/2
let mg = abs(@m.xotac.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotac.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
let low_swing = (low_swing + mg)/2 - abs(low_swing - mg)/2
let mg = abs(@m.xotac.xmnc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotac.xmnc.msky130_fd_pr__nfet_01v8[vdsat])
let low_swing = (low_swing + mg)/2 - abs(low_swing - mg)/2
let mg = abs(@m.xotac.xmnr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotac.xmnr.msky130_fd_pr__nfet_01v8[vdsat])
let low_swing = (low_swing + mg)/2 - abs(low_swing - mg)/2
let mg = abs(@m.xotac.xmnsp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotac.xmnsp.msky130_fd_pr__nfet_01v8[vdsat])
let low_swing = (low_swing + mg)/2 - abs(low_swing - mg)/2
let mg = abs(@m.xotac.xmnsn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotac.xmnsn.msky130_fd_pr__nfet_01v8[vdsat])
let low_swing = (low_swing + mg)/2 - abs(low_swing - mg)/2
let mg = abs(@m.xotac.xmncp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotac.xmncp.msky130_fd_pr__nfet_01v8[vdsat])
let low_swing = (low_swing + mg)/2 - abs(low_swing - mg)/2
let mg = abs(@m.xotac.xmncn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotac.xmncn.msky130_fd_pr__nfet_01v8[vdsat])
let low_swing = (low_swing + mg)/2 - abs(low_swing - mg)/2
let mg = abs(@m.xotac.xmpb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmpb.msky130_fd_pr__pfet_01v8[vdsat])
let low_swing = (low_swing + mg)/2 - abs(low_swing - mg)/2
let mg = abs(@m.xotac.xmpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmpc.msky130_fd_pr__pfet_01v8[vdsat])
let low_swing = (low_swing + mg)/2 - abs(low_swing - mg)/2
let mg = abs(@m.xotac.xmp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmp3.msky130_fd_pr__pfet_01v8[vdsat])
let low_swing = (low_swing + mg)/2 - abs(low_swing - mg)/2
let mg = abs(@m.xotac.xmp4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmp4.msky130_fd_pr__pfet_01v8[vdsat])
let low_swing = (low_swing + mg)/2 - abs(low_swing - mg)/2
let mg = abs(@m.xotac.xmpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmpt.msky130_fd_pr__pfet_01v8[vdsat])
let low_swing = (low_swing + mg)/2 - abs(low_swing - mg)/2
let mg = abs(@m.xotac.xmpsp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmpsp.msky130_fd_pr__pfet_01v8[vdsat])
let low_swing = (low_swing + mg)/2 - abs(low_swing - mg)/2
let mg = abs(@m.xotac.xmpsn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmpsn.msky130_fd_pr__pfet_01v8[vdsat])
let low_swing = (low_swing + mg)/2 - abs(low_swing - mg)/2
let mg = abs(@m.xotac.xmpcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmpcp.msky130_fd_pr__pfet_01v8[vdsat])
let low_swing = (low_swing + mg)/2 - abs(low_swing - mg)/2
let mg = abs(@m.xotac.xmpcn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmpcn.msky130_fd_pr__pfet_01v8[vdsat])
let low_swing = (low_swing + mg)/2 - abs(low_swing - mg)/2
let mg = abs(@m.xotac.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xotac.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let low_swing = (low_swing + mg)/2 - abs(low_swing - mg)/2
let mg = abs(@m.xotac.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xotac.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let low_swing = (low_swing + mg)/2 - abs(low_swing - mg)/2
let low_centre = $centre_margin
let ota_headroom_mv = 1000*((low_centre + low_swing)/2 - abs(low_centre - low_swing)/2)
print ota_gain_swing_db ota_out_high_v ota_out_low_v ota_headroom_mv

* Gain at the integrator's full swing of 0.4 V a side
alter vtgt dc=0.8
op
let ota_gain_full_db = 20*log10(0.8/abs(v(c_inp) - v(c_inn)))
print ota_gain_full_db
.endc
.end
