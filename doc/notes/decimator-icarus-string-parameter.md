# Decimator testbench could not pass the model's parameter file

## What failed

The first version of `tb/decimator_tb.sv` had a `parameter string PARAMS` of its own and passed it to the model as `.PARAMS(PARAMS)`. Icarus 13 (`iverilog -g2012`) stopped at elaboration with "Unable to bind variable `PARAMS' in `decimator_tb'".

## Cause

Icarus 13 overrides a parameter declared `string` only with a literal. A short case showed the same error for a `localparam` and for an untyped parameter in the override, while `.P("x.txt")` and an `int` parameter passed through worked. Verilator was not tried on this.

## Fix

The testbench names the file through the macro `DECIMATOR_PARAMS`, which expands to a literal. It defaults to "model/params_tt.txt", the model's own default, and `tb/decimator.sh` sets it from the environment variable of the same name.
