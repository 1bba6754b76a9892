* Output driver delay on bouncing rails
.include fixture.inc

.param period = 390.625n

* Shared supply pads with the decoupling
Vdd vdd_board 0 {vdd}
Xpad_vdd vdd_board VDD pad
Xpad_vss 0 VSS pad
Xdecap VDD VSS decap

* Sampling phase from a clock tree buffer with the integrators' switch load
Vclk clk_board 0 pulse(0 {vdd} 5n 1n 1n {period/2 - 1n} {period})
Xclk_buf clk_board VSS VSS VDD VDD PH1E sky130_fd_sc_hd__buf_4
Cph1e PH1E VSS 150f

* Data toggling every cycle, changed in PH1
Vdata data_board 0 pulse(0 {vdd} 105n 1n 1n {period - 1n} {2 * period})
Xdata_buf data_board VSS VSS VDD VDD DATA sky130_fd_sc_hd__buf_1

Xoutdrv VDD VSS DATA PH1E DOUT outdrv
Cwire_dout DOUT VSS 50f
Xpad_dout dout_board DOUT pad
Cload dout_board 0 20p

.options reltol=1e-4

.control
set num_threads=1
save v(ph1e) v(dout) v(xoutdrv.phd) v(vdd) v(vss)
let tstop = 5n + 4 * 390.625n
tran 0.5n $&tstop
let tran_points = length(time)
print tran_points

* PH1E falls and the DOUT edge after each
let half = 0.5 * mean(v(vdd) - v(vss))
meas tran fall2 when v(ph1e)=$&half fall=2
meas tran fall3 when v(ph1e)=$&half fall=3
meas tran fall4 when v(ph1e)=$&half fall=4
meas tran edge2 when v(dout)=$&half cross=1 td=$&fall2
meas tran edge3 when v(dout)=$&half cross=1 td=$&fall3
meas tran edge4 when v(dout)=$&half cross=1 td=$&fall4
meas tran clock2 when v(xoutdrv.phd)=$&half rise=1 td=$&fall2
let delays = vector(3)
let delays[0] = edge2 - fall2
let delays[1] = edge3 - fall3
let delays[2] = edge4 - fall4
let outdrv_delay_min_ns = 1e9 * vecmin(delays)
let outdrv_delay_max_ns = 1e9 * vecmax(delays)
let outdrv_clock_ns = 1e9 * (clock2 - fall2)
print outdrv_delay_min_ns outdrv_delay_max_ns outdrv_clock_ns
.endc
.end
