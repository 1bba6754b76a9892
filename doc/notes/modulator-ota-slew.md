# OTA slew on the largest step of int1

## What failed

The first sizing of the quieter OTA (tail 40 uA, 10 uA in each output branch, sinks 30 uA) left int1 0.136% short of its final value at the end of PH2 at ss_cold, against 0.1%. That is `signoff sim benches/design.toml int1_settle --corner ss_cold -j 1` on the extracted int1_sc and ota of commit 070730f, with a 0.35 V differential input and the DAC at the opposite sign (a 375 mV differential step at the output). The same bench read 0.044% on the schematics.

## Cause

The loop's crossover in PH2 was 11 MHz or more at every corner, which gives 0.1% in about 100 ns if the step is linear. The step is not. When PH2 closes, the summing nodes jump and the outputs are kicked about 0.25 V the wrong way through Ci1. The OTA then drives one output down with the whole sink current but raises the other only with its top source's 10 uA, because that side's cascode cuts off. Outputs read every 50 ns show the slow rise, and the last 50 ns of PH2 held an error that fell with an 18 ns time constant, too late to reach 0.1%. The extracted cells add about 0.2 pF of wiring to the summing nodes and outputs, which slowed the slew further.

## Fix

The top sources and PMOS cascodes were widened from 24 to 36 um (15 uA each), the sinks to 28/2 um in seven fingers (35 uA), and the CMFB replica's resistor to seven units. The cell draws 86 uA with IB = 5 uA, 9 uA more. On the schematics the same bench at ss_cold went from 437 to 78 ppm. On the extracted cells of commit f998bd4 it reads 291 ppm at ss_cold and 885 ppm at ss_hot, the slowest corner, and the note on the first integrator's sampled noise gives the other corners.
