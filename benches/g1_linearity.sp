G1 linearity: output current against differential input
.include fixture.inc

* Supply, references and bias
Vdd vdd 0 {vdd}
Xref VCM VCMI VREFP VREFN references
Ib vdd IB 5u
Vinit INIT 0 0

* MIC swept about VSS, REF held at VSS as its diodes hold it
Vmic MIC 0 0
Vref REF 0 0

* Outputs held at 0.9 V, as A1's virtual ground holds them
Vhold hold 0 0.9
Voutp hold OUTP 0
Voutn hold OUTN 0

Xg1 vdd 0 MIC REF OUTP OUTN VCM IB INIT g1

.control
set num_threads=1
dc vmic -50m 50m 1m
let id = i(voutp) - i(voutn)

* Read the differential current at 0, +/- h and +/- 2h
let h = 25m
meas dc i_m2 find id at=-50m
meas dc i_m1 find id at=-25m
meas dc i_0 find id at=0
meas dc i_p1 find id at=25m
meas dc i_p2 find id at=50m

* Take the Taylor coefficients by central differences
let gm_us = 1e6 * (i_p1 - i_m1) / (2 * h)
let g2 = (i_p1 - 2 * i_0 + i_m1) / (2 * h^2)
let g3 = (i_p2 - 2 * i_p1 + 2 * i_m1 - i_m2) / (12 * h^3)
let third_order_per_v2 = 1e6 * g3 / gm_us

* Estimate the harmonics of a 50 mV peak tone from the coefficients
let amplitude = 50m
let hd2_dbc = 20 * log10(abs(g2 / (1e-6 * gm_us)) * amplitude / 2)
let hd3_dbc = 20 * log10(abs(third_order_per_v2) * amplitude^2 / 4)
print gm_us third_order_per_v2 hd2_dbc hd3_dbc
.endc
.end
