# bias: output current at ss_cold

## What failed

The first bias block used NMOS mirrors at L = 2 um and PMOS outputs at W/L = 4/1. Over the
output range from 0.3 V to vdd - 0.5 V its outputs gave 9.44 to 9.71 uA at ss_cold
(benches/blocks/bias_tb.sp, schematic), 5.6 % under the 10 uA target against the 5 % allowed.

## Cause

Both mirrors read low at ss_cold. The PMOS reference diode needs 1.3 V there, so the NMOS that
feeds it sits at 0.4 V drain against 0.9 V on its own diode. The outputs see less source-drain
voltage than their diode over most of the range. Both errors come from output resistance.

## Fix

NMOS mirrors at W/L = 2/4 and PMOS at W/L = 8/2. The worst output is now 3.2 % low at ss_cold
and 2.0 % at the other corners.
