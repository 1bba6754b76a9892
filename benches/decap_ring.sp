Supply ring: the whole circuit on its pads, kicked by a current pulse between VDD and VSS
.include fixture.inc
.include ../spice/preamp.spice
.include ../spice/modulator.spice
.include ../spice/mic_frontend.spice

* Supply, clock, output, references and bias as in the converter bench, the clock held low
Vdd vdd_board 0 {vdd}
Xpad_vdd vdd_board VDD pad
Xpad_vss 0 VSS pad
Vclk clk_source 0 0
Rclk clk_source clk_board 50
Xpad_clk clk_board CLK pad
Xpad_dout dout_board DOUT pad
Cload dout_board 0 20p
Xref VCM VCMI VREFP VREFN references
Ib_g1 vdd_board IB_G1 5u
Ib_a1 vdd_board IB_A1 5u
Ib_ota1 vdd_board IB_OTA1 5u
Ib_ota2 vdd_board IB_OTA2 2u
Vinit INIT 0 0
Vsource source 0 0
Xcapsule source mic_board capsule
Xpad_mic mic_board MIC pad
.option rshunt=1e13

* Kick: 10 mA for 1 ns at 20 ns, about the charge of one DOUT edge's first nanosecond
Ikick VDD VSS pulse(0 10m 20n 0.1n 0.1n 0.8n 1)

Xdut VDD VSS MIC CLK DOUT VCM VCMI VREFP VREFN IB_G1 IB_A1 IB_OTA1 IB_OTA2 INIT mic_frontend

.control
set num_threads=1
save v(VDD) v(VSS)
op
tran 10p 120n 0 10p
let rail = v(VDD) - v(VSS)
let deviation = rail - rail[length(rail) - 1]

* Ring size and the last time it exceeds a thousandth of its peak (60 dB down)
let peak = vecmax(abs(deviation))
let above = abs(deviation) gt (peak * 1e-3)
let last = vecmax(time * above)
let peak_mv = 1e3 * peak
let decay_ns = 1e9 * (last - 21n)
print peak_mv decay_ns
.endc
.end
