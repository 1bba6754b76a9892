Startup: whole circuit from a 5 us supply ramp
.include fixture.inc
.include ../spice/preamp.spice
.include ../spice/modulator.spice
.include ../spice/mic_frontend.spice

.param period = 390.625n

* Supply ramp through its pads
Vdd vdd_board 0 pwl(0 0 5u {vdd})
Xpad_vdd vdd_board VDD pad
Xpad_vss 0 VSS pad

* Clock from a 50 ohm driver, from the end of the ramp, through its pad
Vclk clk_source 0 pulse(0 {vdd} 5u 1n 1n {period/2 - 1n} {period})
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

* INIT follows the supply up and is released once G1 has settled, 10 us after the ramp
Vinit INIT 0 pwl(0 0 5u {vdd} 15u {vdd} 15.005u 0)

* Silent capsule and its pad
Vsource source 0 0
Xcapsule source mic_board capsule
Xpad_mic mic_board MIC pad

* Give the diode-held input nodes a defined operating point
.option rshunt=1e13

* Loosen the time-step control to fit the 4-minute ceiling
.option reltol=2e-3 trtol=15

Xdut VDD VSS MIC CLK DOUT VCM VCMI VREFP VREFN IB_G1 IB_A1 IB_OTA1 IB_OTA2 INIT mic_frontend

.control
set num_threads=1
save v(xdut.vinp) v(xdut.vinn) v(xdut.xmodulator.o1p) v(xdut.xmodulator.o1n) v(xdut.xmodulator.o2p) v(xdut.xmodulator.o2n) v(vcm)
tran 2n 25u

* Count accepted time points, the run's cost
let tran_points = length(time)
print tran_points

* Average each output's common mode over the last clock cycle, 20 us after the ramp
let window_start = 25u - 390.625n
let preamp_cm_wave = (v(xdut.vinp) + v(xdut.vinn)) / 2 - v(vcm)
let int1_cm_wave = (v(xdut.xmodulator.o1p) + v(xdut.xmodulator.o1n)) / 2 - v(vcm)
let int2_cm_wave = (v(xdut.xmodulator.o2p) + v(xdut.xmodulator.o2n)) / 2 - v(vcm)
let preamp_dm_wave = v(xdut.vinp) - v(xdut.vinn)
meas tran preamp_cm avg preamp_cm_wave from=$&window_start to=25u
meas tran int1_cm avg int1_cm_wave from=$&window_start to=25u
meas tran int2_cm avg int2_cm_wave from=$&window_start to=25u
* The offset is averaged over the last eight cycles: Cs1's charge from the DAC kicks the preamp's
* output by a step that depends on the bit, and at ss_hot a one-cycle average read 23.4 or 35.9 mV
* on the same run as the last bit was 0 or 1
let dm_window_start = 25u - 8 * 390.625n
meas tran preamp_dm avg preamp_dm_wave from=$&dm_window_start to=25u

* Report the worst common-mode error and the preamp's offset after INIT
let cm_err = abs(preamp_cm)
if abs(int1_cm) > cm_err
  let cm_err = abs(int1_cm)
end
if abs(int2_cm) > cm_err
  let cm_err = abs(int2_cm)
end
let cm_err_mv = 1e3 * cm_err
let preamp_dm_mv = 1e3 * preamp_dm
print cm_err_mv
print preamp_dm_mv
.endc
.end
