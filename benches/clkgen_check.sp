* Clock phases, comparator, output driver and decoupling check
.include fixture.inc

.param tclk=390.625n

* Supplies, one per block for its current
vclk vdd_clk 0 {vdd}
vcmp vdd_cmp 0 {vdd}
vdrv vdd_drv 0 {vdd}
vhalf half 0 {vdd/2}
vlow low 0 {vdd/10}

* Clock with 1 ns edges behind 200 ohm
vck clk_src 0 pulse(0 {vdd} 5n 1n 1n {tclk/2-1n} {tclk})
rck clk_src clk 200

* Comparator input, +/-1 mV alternating each cycle, changed mid PH2
vinp inp_src 0 pulse(0.9005 0.8995 {5n+0.75*tclk} 1n 1n {tclk-1n} {2*tclk})
vinn inn_src 0 pulse(0.8995 0.9005 {5n+0.75*tclk} 1n 1n {tclk-1n} {2*tclk})
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 0.25p
cinn inn 0 0.25p

xclk vdd_clk 0 clk y ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmp dp dpb dn dnb clkgen
xcmp vdd_cmp 0 inp inn cmp y yb comparator
xdrv vdd_drv 0 y ph1e dout outdrv

* Switch gate loads of both integrators
cl1 ph1 0 100f
cl2 ph1b 0 100f
cl3 ph1e 0 100f
cl4 ph1eb 0 100f
cl5 ph2 0 100f
cl6 ph2b 0 100f
cl7 ph2e 0 100f
cl8 ph2eb 0 100f
cl9 dp 0 50f
cl10 dpb 0 50f
cl11 dn 0 50f
cl12 dnb 0 50f

* Phase routes to both integrators, estimated
cr1 ph1 0 20f
cr2 ph1b 0 20f
cr3 ph1e 0 20f
cr4 ph1eb 0 20f
cr5 ph2 0 20f
cr6 ph2b 0 20f
cr7 ph2e 0 20f
cr8 ph2eb 0 20f
cr9 cmp 0 20f
cr10 dp 0 20f
cr11 dpb 0 20f
cr12 dn 0 20f
cr13 dnb 0 20f
cwy y 0 10f

* DOUT pad and board load
cwdout dout 0 50f
xpdout dout_board dout pad
cbrd dout_board 0 20p

* Decoupling ring test, kicked by a 10 mA, 2 ns current pulse
vdec vdd_brd 0 {vdd}
xpdv vdd_brd dvdd pad
xpds 0 dvss pad
xdec dvdd dvss decap
ikick dvdd dvss pulse(0 10m 100n 1n 1n 2n 10u)

* The 1 mV decision needs node accuracy well below 1 mV
.options reltol=1e-4

.control
set num_threads=1
save v(clk) v(ph1) v(ph1e) v(ph2) v(ph2e) v(cmp) v(y) v(dout) v(half) v(low) v(dvdd) v(dvss) i(vclk) i(vcmp) i(vdrv)
tran 0.5n 2.4u
let h = v(half)[0]
let lo = v(low)[0]

* Non-overlap, late and early phases
meas tran g21 trig v(ph2) val=$&lo fall=1 td=1000n targ v(ph1) val=$&lo rise=1 td=1000n
meas tran g12 trig v(ph1) val=$&lo fall=1 td=1200n targ v(ph2) val=$&lo rise=1 td=1200n
meas tran g21e trig v(ph2) val=$&lo fall=1 td=1000n targ v(ph1e) val=$&lo rise=1 td=1000n
meas tran g12e trig v(ph1) val=$&lo fall=1 td=1200n targ v(ph2e) val=$&lo rise=1 td=1200n
let clkgen_nonoverlap_ns = 1e9*min(vecmin(g21), vecmin(g12))
let clkgen_nonoverlap_early_ns = 1e9*min(vecmin(g21e), vecmin(g12e))
print clkgen_nonoverlap_ns clkgen_nonoverlap_early_ns

* Early phase lead and strobe
meas tran lead1 trig v(ph1e) val=$&h fall=1 td=1000n targ v(ph1) val=$&h fall=1 td=1000n
meas tran lead2 trig v(ph2e) val=$&h fall=1 td=1000n targ v(ph2) val=$&h fall=1 td=1000n
let clkgen_lead_ns = 1e9*min(vecmin(lead1), vecmin(lead2))
meas tran cmpskew trig v(ph1) val=$&h rise=1 td=1000n targ v(cmp) val=$&h rise=1 td=1000n
let clkgen_cmp_skew_ns = 1e9*cmpskew
print clkgen_lead_ns clkgen_cmp_skew_ns

* Comparator decision, both signs
meas tran dec1 trig v(cmp) val=$&h rise=1 td=1000n targ v(y) val=$&h cross=1 td=1000n
meas tran dec2 trig v(cmp) val=$&h rise=1 td=1300n targ v(y) val=$&h cross=1 td=1300n
let cmp_decide_ns = 1e9*max(dec1, dec2)
print cmp_decide_ns

* Output driver delay from the falling sampling edge, both edges
meas tran drv1 trig v(ph1e) val=$&h fall=1 td=1000n targ v(dout) val=$&h cross=1 td=1100n
meas tran drv2 trig v(ph1e) val=$&h fall=1 td=1400n targ v(dout) val=$&h cross=1 td=1500n
let outdrv_delay_min_ns = 1e9*min(drv1, drv2)
let outdrv_delay_max_ns = 1e9*max(drv1, drv2)
print outdrv_delay_min_ns outdrv_delay_max_ns

* Block supply currents over two cycles
meas tran iclk avg i(vclk) from=1000n to=1781.25n
meas tran icmp avg i(vcmp) from=1000n to=1781.25n
meas tran idrv avg i(vdrv) from=1000n to=1781.25n
let clkgen_idd_ua = -1e6*iclk
let cmp_idd_ua = -1e6*icmp
let outdrv_idd_ua = -1e6*idrv
print clkgen_idd_ua cmp_idd_ua outdrv_idd_ua

* Decoupling ring decay over 50 ns
let vdie = v(dvdd)-v(dvss)
meas tran vq find vdie at=95n
let dev = abs(vdie-vq)
meas tran ring1 max dev from=103n to=110n
meas tran ring2 max dev from=153n to=160n
let decap_decay_db = 20*log10(ring1/ring2)
let decap_ring_mv = 1e3*ring1
print decap_decay_db decap_ring_mv
.endc
.end
