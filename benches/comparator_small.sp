Comparator decisions on 1 mV after 200 mV of the opposite sign
.include fixture.inc

.param period = 390.625n
.param clock_delay = 0.5u

* Supply and strobe, high in PH1
Vdd VDD 0 {vdd}
Vcmp CMP 0 pulse(0 {vdd} {clock_delay} 0.3n 0.3n {period/2 - 0.3n} {period})

* Input of one cycle each, changed in mid-PH2, in mV: 200 -1 1 -200 1 -1
Vdiff diff 0 pwl(0 0.2
+ 695.313n 0.2 696.313n -0.001
+ 1085.938n -0.001 1086.938n 0.001
+ 1476.563n 0.001 1477.563n -0.2
+ 1867.188n -0.2 1868.188n 0.001
+ 2257.813n 0.001 2258.813n -0.001)
Esrcp srcp 0 vol='0.9 + v(diff)/2'
Esrcn srcn 0 vol='0.9 - v(diff)/2'

* Integrator output as the comparator sees it in PH1, with the wire load
Rsrcp srcp INP 10k
Rsrcn srcn INN 10k
Cholp INP 0 0.25p
Choln INN 0 0.25p
Cwirep INP 0 20f
Cwiren INN 0 20f

Xdut VDD 0 INP INN CMP Y YB comparator
Cy Y 0 10f
Cyb YB 0 5f

.control
set num_threads=1
save v(cmp) v(y) v(diff)
let period = 390.625n
let clock_delay = 0.5u
let ncycles = 6
let tstop = clock_delay + ncycles * period
tran 0.1n $&tstop 0 0.2n

* Decision 20 ns after each strobe against the sign of the input
let half = vecmax(v(cmp)) / 2
let wrong_decisions = 0
let k = 0
while k < ncycles
  let tfrom = clock_delay + k * period - 5n
  let tstrobe = -1
  meas tran tstrobe when v(cmp)=$&half rise=1 from=$&tfrom
  let tsample = tstrobe + 20n
  let ylate = -1
  meas tran ylate find v(y) at=$&tsample
  let source = 0
  meas tran source find v(diff) at=$&tstrobe
  let expect = source gt 0
  let got = ylate gt half
  if tstrobe < 0 | ylate < -0.5 | got ne expect
    let wrong_decisions = wrong_decisions + 1
    echo "cycle $&k: wrong decision on $&source V"
  end
  let k = k + 1
end
print wrong_decisions
.endc
.end
