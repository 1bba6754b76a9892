Modulator check: bit density against a DC input
.include fixture.inc
.include ../spice/modulator.spice

.param period = 390.625n
.param clock_delay = 1u
.param vin_diff = 0.1

* Supply through its pads
Vdd vdd_board 0 {vdd}
Xpad_vdd vdd_board VDD pad
Xpad_vss 0 VSS pad

* Supply decoupling on the die
Xdecap VDD VSS decap

* Clock through 50 ohm and its pad, high in PH1
Vclk clk_source 0 pulse(0 {vdd} {clock_delay} 1n 1n {period/2 - 1n} {period})
Rclk clk_source clk_board 50
Xpad_clk clk_board CLK pad

* References and bias currents from the board supply
Xref VCM VCMI VREFP VREFN references
Ib_ota1 vdd_board IB_OTA1 5u
Ib_ota2 vdd_board IB_OTA2 2u

* Differential input about VCM behind 500 ohm a side
Vinp inp_src 0 {0.9 + vin_diff/2}
Vinn inn_src 0 {0.9 - vin_diff/2}
Rinp inp_src VINP 500
Rinn inn_src VINN 500

* Y carries the comparator's own load only
Xdut VDD VSS VINP VINN VCM VCMI VREFP VREFN IB_OTA1 IB_OTA2 CLK Y PH1E modulator

.control
set num_threads=1
save v(y) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) i(vdd)
let period = 390.625n
let ncycles = 100
let tstop = 1u + ncycles * period
tran 0.5n $&tstop 0 2n

* Sample Y late in PH2, skipping the first 20 cycles
let settle = 20
let count = 0
let ones = 0
let k = settle
while k < ncycles
  let tk = 1u + (k + 0.8) * period
  meas tran ybit find v(y) at=$&tk
  let ones = ones + (ybit gt 0.9)
  let count = count + 1
  let k = k + 1
end
let bit_density = ones / count
let vin_diff = 0.1
let expected_density = (1 + vin_diff / 0.4) / 2
let density_error = bit_density - expected_density
print bit_density expected_density density_error

* Integrator peaks a side and common mode, after settling
let tfrom = 1u + settle * period
let v1d = v(xdut.o1p) - v(xdut.o1n)
let v2d = v(xdut.o2p) - v(xdut.o2n)
let v1c = (v(xdut.o1p) + v(xdut.o1n)) / 2
let v2c = (v(xdut.o2p) + v(xdut.o2n)) / 2
meas tran v1d_max max v1d from=$&tfrom to=$&tstop
meas tran v1d_min min v1d from=$&tfrom to=$&tstop
meas tran v2d_max max v2d from=$&tfrom to=$&tstop
meas tran v2d_min min v2d from=$&tfrom to=$&tstop
meas tran v1c_avg avg v1c from=$&tfrom to=$&tstop
meas tran v2c_avg avg v2c from=$&tfrom to=$&tstop
let int1_peak_mv = 1000 * ((v1d_max - v1d_min) / 2 + abs(v1d_max + v1d_min) / 2) / 2
let int2_peak_mv = 1000 * ((v2d_max - v2d_min) / 2 + abs(v2d_max + v2d_min) / 2) / 2
let int1_cm_v = v1c_avg
let int2_cm_v = v2c_avg
print int1_peak_mv int2_peak_mv int1_cm_v int2_cm_v

* Supply current of the modulator with its bias inputs
meas tran idd_avg avg i(vdd) from=$&tfrom to=$&tstop
let idd_ua = -idd_avg * 1e6
print idd_ua
.endc
.end
