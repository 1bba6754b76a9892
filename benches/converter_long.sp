Long converter run: whole circuit, 4400 cycles of 10 kHz at 100 mVpp on MIC
.include fixture.inc
.include ../spice/preamp.spice
.include ../spice/modulator.spice
.include ../spice/mic_frontend.spice

.param period = 390.625n
.param clock_delay = 3u
.param cycles = 4400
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

* Gear integration as in the converter deck, but at ngspice's default reltol, twice the converter
* deck's: a decision flipped with int2 within about 2 mV of zero acts once, like a comparator
* offset for one cycle, and the converter deck's 5e-4 would take this run from about six hours
* to about nine
.param tolerance = 1e-3
* KLU solves the same equations as the default sparse solver in about three quarters of the
* time; it breaks only .noise, which this deck does not run.
.option reltol={tolerance} method=gear abstol=1e-13 klu

Xdut VDD VSS MIC CLK DOUT VCM VCMI VREFP VREFN IB_G1 IB_A1 IB_OTA1 IB_OTA2 INIT mic_frontend

.control
set num_threads=1
* MIC and the preamp's outputs are kept to follow the input's drift over the record
save v(dout_board) i(vdd) v(mic) v(xdut.vinp) v(xdut.vinn)
* The last 4096 of 4400 cycles start 108 us after INIT's release, once the input has settled
let tstop = 3u + 4400 * 390.625n + 10n
* Every 400 cycles (about 25 minutes of run) the record so far is written in the final files'
* formats on the simulator's own time points, so that a run ended early still leaves its bits.
* Each resume restarts the step control, which adds a few time points at each checkpoint.
let every = 400 * 390.625n
let next = 3u + every
stop when time > $&next
tran 2n $&tstop
* 4400 cycles hold eleven checkpoints; the loop is bounded, so a run that an error stopped
* is not resumed forever
repeat 11
  if time[length(time) - 1] < tstop
    set wr_singlescale
    set wr_vecnames
    wrdata converter_long_waves_partial.txt v(dout_board)
    wrdata converter_long_input_partial.txt v(mic) v(xdut.vinp) v(xdut.vinn)
    unset wr_singlescale
    unset wr_vecnames
    echo converter_long: record written to $&next
    delete all
    let next = next + every
    stop when time > $&next
    resume
  end
end
let tran_points = length(time)
print tran_points

* Take supply current over the record
meas tran idd_avg avg i(vdd) from=45u to=$&tstop
let idd_ua = -idd_avg * 1e6
print idd_ua

* Write the output, MIC and the preamp's outputs on a 2 ns grid
linearize v(dout_board) v(mic) v(xdut.vinp) v(xdut.vinn)
set wr_singlescale
set wr_vecnames
wrdata converter_long_waves.txt v(dout_board)
wrdata converter_long_input.txt v(mic) v(xdut.vinp) v(xdut.vinn)
.endc
.end
