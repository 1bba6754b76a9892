* Clock generator non-overlap
.param tclk = 390.625n

Vdd VDD 0 {vdd}
Vss VSS 0 0

* Clock with 1 ns edges behind 200 ohm
Vck clk_src 0 pulse(0 {vdd} 5n 1n 1n {tclk/2 - 1n} {tclk})
Rck clk_src CLK 200
Vy Y 0 pulse(0 {vdd} 100n 1n 1n {tclk - 1n} {2 * tclk})

Xclk VDD VSS CLK Y PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CMP DP DPB DN DNB clkgen

* Switch gate loads of both integrators with their routes
Cl1 PH1 0 120f
Cl2 PH1B 0 120f
Cl3 PH1E 0 120f
Cl4 PH1EB 0 120f
Cl5 PH2 0 120f
Cl6 PH2B 0 120f
Cl7 PH2E 0 120f
Cl8 PH2EB 0 120f
Cl9 CMP 0 20f
Cl10 DP 0 70f
Cl11 DPB 0 70f
Cl12 DN 0 70f
Cl13 DNB 0 70f

.control
set num_threads=1
save v(vdd) v(ph1) v(ph2)
tran 0.2n 1.2u

* Gaps at a tenth of the supply, two cycles after start
let low = 0.1 * v(vdd)[0]
meas tran g21a trig v(ph2) val=$&low fall=1 td=400n targ v(ph1) val=$&low rise=1 td=400n
meas tran g12a trig v(ph1) val=$&low fall=1 td=400n targ v(ph2) val=$&low rise=1 td=400n
meas tran g21b trig v(ph2) val=$&low fall=1 td=790n targ v(ph1) val=$&low rise=1 td=790n
meas tran g12b trig v(ph1) val=$&low fall=1 td=790n targ v(ph2) val=$&low rise=1 td=790n
let gap_ns = 1e9 * g21a
print gap_ns
let gap_ns = 1e9 * g12a
print gap_ns
let gap_ns = 1e9 * g21b
print gap_ns
let gap_ns = 1e9 * g12b
print gap_ns
.endc
.end
