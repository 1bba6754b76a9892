Comparator check: small inputs of both signs on bouncing rails
.include fixture.inc

.param period = 390.625n
.param clock_delay = 1u
.param source_resistance = 10k
.param hold_capacitance = 0.25p
.param tolerance = 1e-3

.options reltol={tolerance}

* Supply through its pads, comparator current through its own sense source
Vdd vdd_board 0 pwl(0 0 0.5u {vdd})
Xpad_vdd vdd_board VDD pad
Xpad_vss 0 VSS pad
Vsense VDD VDD_CMP 0
Xdecap VDD VSS decap

* Clock through 50 ohm and its pad, high in PH1
Vclk clk_source 0 pulse(0 {vdd} {clock_delay} 1n 1n {period/2 - 1n} {period})
Rclk clk_source clk_board 50
Xpad_clk clk_board CLK pad

* Strobe and DAC gates from the real clock block, with the phase-line loads of the modulator
Xclkgen VDD VSS CLK Y PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CMP DP DPB DN DNB clkgen
Cph1 PH1 VSS 50f
Cph1b PH1B VSS 50f
Cph1e PH1E VSS 60f
Cph1eb PH1EB VSS 20f
Cph2 PH2 VSS 50f
Cph2b PH2B VSS 50f
Cph2e PH2E VSS 20f
Cph2eb PH2EB VSS 20f
Cdp DP VSS 40f
Cdpb DPB VSS 40f
Cdn DN VSS 40f
Cdnb DNB VSS 40f
Ccmp CMP VSS 30f

* Driver toggling the DOUT pad with the decisions, the rails' bounce source
Xdriver VDD VSS Y PH1E DOUT outdrv
Cy Y VSS 20f
Cdout DOUT VSS 80f
Xpad_dout dout_board DOUT pad
Cload dout_board 0 20p

* Input of one cycle each, changed in mid-PH2, in mV:
* 1 -1 1 1 -1 -1 200 -1 -200 1 1 -1 3 -3 200 -1 -1 1 -200 1
Vsrcp srcp 0 pwl(0 0.9005
+ 1292.969n 0.9005 1293.969n 0.8995
+ 1683.594n 0.8995 1684.594n 0.9005
+ 2074.219n 0.9005 2075.219n 0.9005
+ 2464.844n 0.9005 2465.844n 0.8995
+ 2855.469n 0.8995 2856.469n 0.8995
+ 3246.094n 0.8995 3247.094n 1.0000
+ 3636.719n 1.0000 3637.719n 0.8995
+ 4027.344n 0.8995 4028.344n 0.8000
+ 4417.969n 0.8000 4418.969n 0.9005
+ 4808.594n 0.9005 4809.594n 0.9005
+ 5199.219n 0.9005 5200.219n 0.8995
+ 5589.844n 0.8995 5590.844n 0.9015
+ 5980.469n 0.9015 5981.469n 0.8985
+ 6371.094n 0.8985 6372.094n 1.0000
+ 6761.719n 1.0000 6762.719n 0.8995
+ 7152.344n 0.8995 7153.344n 0.8995
+ 7542.969n 0.8995 7543.969n 0.9005
+ 7933.594n 0.9005 7934.594n 0.8000
+ 8324.219n 0.8000 8325.219n 0.9005)
Vsrcn srcn 0 pwl(0 0.8995
+ 1292.969n 0.8995 1293.969n 0.9005
+ 1683.594n 0.9005 1684.594n 0.8995
+ 2074.219n 0.8995 2075.219n 0.8995
+ 2464.844n 0.8995 2465.844n 0.9005
+ 2855.469n 0.9005 2856.469n 0.9005
+ 3246.094n 0.9005 3247.094n 0.8000
+ 3636.719n 0.8000 3637.719n 0.9005
+ 4027.344n 0.9005 4028.344n 1.0000
+ 4417.969n 1.0000 4418.969n 0.8995
+ 4808.594n 0.8995 4809.594n 0.8995
+ 5199.219n 0.8995 5200.219n 0.9005
+ 5589.844n 0.9005 5590.844n 0.8985
+ 5980.469n 0.8985 5981.469n 0.9015
+ 6371.094n 0.9015 6372.094n 0.8000
+ 6761.719n 0.8000 6762.719n 0.9005
+ 7152.344n 0.9005 7153.344n 0.9005
+ 7542.969n 0.9005 7543.969n 0.8995
+ 7933.594n 0.8995 7934.594n 1.0000
+ 8324.219n 1.0000 8325.219n 0.8995)

* Integrator outputs as the comparator sees them in PH1: the OTA's closed-loop output
* resistance and Ci2 in series with the summing node, with the wire load
Rsrcp srcp INP {source_resistance}
Rsrcn srcn INN {source_resistance}
Cholp INP 0 {hold_capacitance}
Choln INN 0 {hold_capacitance}
Cwirep INP VSS 20f
Cwiren INN VSS 20f

Xdut VDD_CMP VSS INP INN CMP Y YB comparator

* Decision threshold for the measures
Vhalf half 0 {vdd/2}

.control
set num_threads=1
save v(half) v(cmp) v(y) v(inp) v(inn) v(srcp) v(srcn) v(xdut.outp) v(xdut.outn) i(vsense)
let period = 390.625n
let clock_delay = 1u
let ncycles = 20
let tstop = clock_delay + ncycles * period
tran 0.1n $&tstop 0 0.2n
let tran_points = length(time)
print tran_points

* Decision, its time and the kick on the inputs, cycle by cycle
let half = v(half)[0]
let spread = abs(v(xdut.outp) - v(xdut.outn))
let source_difference = v(srcp) - v(srcn)
let kick = abs(v(inp) - v(inn) - source_difference)
let wrong_decisions = 0
let decide_ns = 0
let kick_mv = 0
let k = 0
while k < ncycles
  let tfrom = clock_delay + k * period - 5n
  let tstrobe = -1
  meas tran tstrobe when v(cmp)=$&half rise=1 from=$&tfrom
  let tdecide = tstrobe + 1
  meas tran tdecide when spread=$&half rise=1 from=$&tstrobe
  let tsample = tstrobe + 20n
  let ylate = -1
  meas tran ylate find v(y) at=$&tsample
  let source = 0
  meas tran source find source_difference at=$&tstrobe
  let expect = source gt 0
  let got = -1
  let got = ylate gt half
  if tstrobe < 0 | ylate < -0.5 | got ne expect
    let wrong_decisions = wrong_decisions + 1
    echo "cycle $&k: wrong decision on $&source V"
  end
  let delay_ns = (tdecide - tstrobe) * 1e9
  if delay_ns > decide_ns
    let decide_ns = delay_ns
  end
  let kick_peak = 1
  meas tran kick_peak max kick from=$&tstrobe to=$&tsample
  if kick_peak * 1e3 > kick_mv
    let kick_mv = kick_peak * 1e3
  end
  let k = k + 1
end
print wrong_decisions decide_ns kick_mv

* Comparator supply current over the cycles after the first
let tfrom = clock_delay + period
meas tran icmp_avg avg i(vsense) from=$&tfrom to=$&tstop
let comparator_ua = icmp_avg * 1e6
print comparator_ua
.endc
.end
