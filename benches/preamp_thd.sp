Preamp distortion at 100 mVpp
.include fixture.inc
.include ../spice/preamp.spice

* supplies through the package pads
Vdd VDDB 0 {vdd}
xpvdd VDDB VDD pad
Vss VSSB 0 0
xpvss VSSB VSS pad
xref VCM VCMI VREFP VREFN references
Ibg1 VDDB IB_G1 5u
Iba1 VDDB IB_A1 5u
Vinit INIT 0 0

.option rshunt=1e13

* capsule and its pad
Vsrc SOURCE 0 dc 0 ac 1 sin(0 50m 1k)
xcap SOURCE MIC_BOARD capsule
xpmic MIC_BOARD MIC pad

xdut VDD VSS MIC OUTP OUTN VCM IB_G1 IB_A1 INIT preamp

.param period = 390.625n

* Clock from a 50 ohm driver through its pad, high in PH1
Vclk clk_source 0 pulse(0 {vdd} 2n 1n 1n {period/2 - 1n} {period})
Rclk clk_source clk_board 50
xpclk clk_board CLK pad

* Fixed DAC pattern into clkgen's Y, one and zero in turn, changed early in PH1. The loop that
* would set the bits is the whole modulator, far too slow for 3200 cycles. Alternating bits
* have the mean density of a tone about mid-scale.
Vy Y 0 pulse(0 {vdd} 12n 1n 1n {period - 1n} {2 * period})

* Phases, and the first integrator as the load
Xclkgen VDD VSS CLK Y PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CMP DP DPB DN DNB clkgen
* OTA1 is left out, because without the loop it would integrate the tone and rail. Its virtual
* ground holds the summing nodes at VCMI and its outputs at VCM, so those nodes go to the
* references. Each PH2 then dumps the sampled charge into VCMI, and the DAC sets the top plates
* for the next PH1.
Xint1 VDD VSS OUTP OUTN VCMI VCMI VCM VCM VCM VCMI VREFP VREFN VCM VCM
+ PH1 PH1B PH1E PH2 PH2B DP DPB DN DNB int1_sc

* Phase-line and reference wire estimates, as in the modulator
Cwire_ph1 PH1 VSS 30f
Cwire_ph1b PH1B VSS 30f
Cwire_ph1e PH1E VSS 30f
Cwire_ph2 PH2 VSS 30f
Cwire_ph2b PH2B VSS 30f
Cwire_dp DP VSS 20f
Cwire_dpb DPB VSS 20f
Cwire_dn DN VSS 20f
Cwire_dnb DNB VSS 20f
Cwire_cmp CMP VSS 10f
Cwire_vrefp VREFP VSS 30f
Cwire_vrefn VREFN VSS 30f
Cwire_vcmi VCMI VSS 30f

.control
set num_threads=1

* set 50 mV peak at MIC
ac lin 1 1k 1k
let ratio = mag(v(MIC) / v(SOURCE))
let amp = 0.05 / ratio
print ratio
set ampval = "$&amp"
alter @Vsrc[sin] = [ 0 $ampval 1k ]

save v(OUTP) v(OUTN) v(PH1E) v(MIC) v(xdut.ref)
* Run 1.25 ms and keep the last 1 ms
tran 5n 1.25m 0 25n
let tran_points = length(time)
print tran_points

* MIC swing on the die side over the kept record
meas tran mic_pp pp v(MIC) from=0.25m to=1.25m
let mic_mvpp = 1000 * mic_pp
print mic_mvpp
let vdiff = v(OUTP) - v(OUTN)
let ph1e = v(PH1E)
let vin = v(MIC) - v(xdut.ref)
wrdata preamp_thd.txt vdiff ph1e vin
.endc
.end
