Resistor noise: res_high_po against 4kT/R

* An R1-sized poly resistor and a plain resistor, each driven by a test current
Xpoly npoly 0 0 sky130_fd_pr__res_high_po_1p41 L=127.11
Ipoly 0 npoly dc 0 ac 1
Rplain nplain 0 100k
Iplain 0 nplain dc 0 ac 1

.control
set num_threads=1

* Read the poly resistance at 1 kHz
ac lin 1 1k 1k
let res_kohm = mag(v(npoly)) / 1e3
print res_kohm

* Give the plain resistor the same value, so that its noise is exactly 4kT/R
let res_ohm = res_kohm * 1e3
alter rplain = $&res_ohm

* Take both noise densities at 1 kHz, the poly one first in plot noise1
noise v(npoly) ipoly lin 1 1k 1k
noise v(nplain) iplain lin 1 1k 1k
let poly_nv = noise1.onoise_spectrum * 1e9
let plain_nv = onoise_spectrum * 1e9
let noise_ratio = (poly_nv / plain_nv)^2
print poly_nv plain_nv noise_ratio
.endc
.end
