* Output driver delay into 20 pF
.param period = 390.625n

Vdd VDD 0 {vdd}
Vss VSS 0 0

* Sampling phase and data through kit buffers
Vclk clk_src 0 pulse(0 {vdd} 5n 1n 1n {period/2 - 1n} {period})
Xclk_buf clk_src VSS VSS VDD VDD PH1E sky130_fd_sc_hd__buf_4
Cph1e PH1E VSS 150f
Vdata data_src 0 pulse(0 {vdd} 105n 1n 1n {period - 1n} {2 * period})
Xdata_buf data_src VSS VSS VDD VDD DATA sky130_fd_sc_hd__buf_1

Xoutdrv VDD VSS DATA PH1E DOUT outdrv
Cload DOUT 0 20p

.control
set num_threads=1
save v(vdd) v(ph1e) v(dout)
tran 0.2n 1.6u

* Delay from each fall of PH1E to the DOUT edge, after the flop's first capture sets its state
let half = 0.5 * v(vdd)[0]
meas tran fall2 when v(ph1e)=$&half fall=2
meas tran fall3 when v(ph1e)=$&half fall=3
meas tran fall4 when v(ph1e)=$&half fall=4
meas tran edge2 when v(dout)=$&half cross=1 td=$&fall2
meas tran edge3 when v(dout)=$&half cross=1 td=$&fall3
meas tran edge4 when v(dout)=$&half cross=1 td=$&fall4
let delay_ns = 1e9 * (edge2 - fall2)
print delay_ns
let delay_ns = 1e9 * (edge3 - fall3)
print delay_ns
let delay_ns = 1e9 * (edge4 - fall4)
print delay_ns
.endc
.end
