Converter: whole circuit, 10 kHz at 100 mVpp on MIC
.include fixture.inc
.include ../spice/preamp.spice
.include ../spice/modulator.spice
.include ../spice/mic_frontend.spice

.param period = 390.625n
.param clock_delay = 3u
.param cycles = 320
* Source for 100 mVpp on MIC at tt: the capsule and G1's input pass 0.2786 of it at 10 kHz
.param source_amplitude = 179.5m

* Supply through its pads
Vdd vdd_board 0 pwl(0 0 2u {vdd})
Xpad_vdd vdd_board VDD pad
Xpad_vss 0 VSS pad

* Clock from a 50 ohm driver through its pad, high in PH1
Vclk clk_source 0 pulse(0 {vdd} {clock_delay} 1n 1n {period/2 - 1n} {period})
Rclk clk_source clk_board 50
Xpad_clk clk_board CLK pad

* Output pad and board load
Xpad_dout dout_board DOUT pad
Cload dout_board 0 20p

* References and bias currents from the board supply
Xref VCM VCMI VREFP VREFN references
Ib_g1 vdd_board IB_G1 5u
Ib_a1 vdd_board IB_A1 5u
Ib_ota1 vdd_board IB_OTA1 5u
Ib_ota2 vdd_board IB_OTA2 2u

* Input held by INIT until G1 has settled, about 10 us after the ramp
Vinit INIT 0 pwl(0 0 2u {vdd} 14u {vdd} 14.005u 0)

* Capsule with a 10 kHz source, silent until INIT is released. A tone already running at the
* release would leave its instantaneous value on MIC as an offset that decays over seconds.
Vsource source 0 sin(0 {source_amplitude} 10k 14u)
Xcapsule source MIC capsule

* Give the diode-held input nodes a defined operating point
.option rshunt=1e13

* Time-step control with Gear integration. Trapezoidal steps of a nanosecond or two rang on the
* latch's stiff nodes and flipped decided latches in a single step, and at ss_hot on the
* extracted core the step collapsed at node VSS. reltol is half ngspice's default: at 1e-3 one
* decision at ss_cold went against int2 (-1.27 mV), at 5e-4 and at 2.5e-4 none did at any
* corner, so halving this value changes no decision (note on latches flipped by long steps).
.param tolerance = 5e-4
* KLU solves the same equations as the default sparse solver in about three quarters of the
* time; it breaks only .noise, which this deck does not run.
.option reltol={tolerance} method=gear abstol=1e-13 klu

Xdut VDD VSS MIC CLK DOUT VCM VCMI VREFP VREFN IB_G1 IB_A1 IB_OTA1 IB_OTA2 INIT mic_frontend

.control
set num_threads=1
save v(dout_board) v(xdut.vinp) v(xdut.vinn) v(mic) i(vdd)
save v(xdut.xmodulator.o1p) v(xdut.xmodulator.o1n) v(xdut.xmodulator.o2p) v(xdut.xmodulator.o2n)
save v(xdut.y) v(xdut.xmodulator.cmp) v(vcm)
let tstop = 3u + 320 * 390.625n + 10n
tran 2n $&tstop
let tran_points = length(time)
print tran_points

* Take supply current over the DFT record
meas tran idd_avg avg i(vdd) from=28u to=128u
let idd_ua = -idd_avg * 1e6
print idd_ua

* Take each integrator's largest swing a side about VCM, after the input is released
let swing_o1p = abs(v(xdut.xmodulator.o1p) - v(vcm))
let swing_o1n = abs(v(xdut.xmodulator.o1n) - v(vcm))
let swing_o2p = abs(v(xdut.xmodulator.o2p) - v(vcm))
let swing_o2n = abs(v(xdut.xmodulator.o2n) - v(vcm))
meas tran peak_o1p max swing_o1p from=20u to=$&tstop
meas tran peak_o1n max swing_o1n from=20u to=$&tstop
meas tran peak_o2p max swing_o2p from=20u to=$&tstop
meas tran peak_o2n max swing_o2n from=20u to=$&tstop
let int1_peak_mv = 500 * (peak_o1p + peak_o1n + abs(peak_o1p - peak_o1n))
let int2_peak_mv = 500 * (peak_o2p + peak_o2n + abs(peak_o2p - peak_o2n))
print int1_peak_mv int2_peak_mv

* Write the measured waves on a 2 ns grid
linearize v(dout_board) v(xdut.vinp) v(xdut.vinn) v(mic) v(xdut.xmodulator.o1p) v(xdut.xmodulator.o1n) v(xdut.xmodulator.o2p) v(xdut.xmodulator.o2n) v(xdut.y) v(xdut.xmodulator.cmp)
set wr_singlescale
set wr_vecnames
wrdata converter_waves.txt v(dout_board) v(xdut.vinp) v(xdut.vinn) v(mic) v(xdut.xmodulator.o1p) v(xdut.xmodulator.o1n) v(xdut.xmodulator.o2p) v(xdut.xmodulator.o2n) v(xdut.y) v(xdut.xmodulator.cmp)
.endc
.end
