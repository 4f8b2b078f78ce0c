# ct_comp: decision edges moved with the corner

## What failed

A version with two resistor-loaded pairs driving the output inverters directly had one fast and
one slow output edge: the falling edges took up to 134 ps and the rising ones up to 296 ps at tt
(196 and 301 ps at ss_hot). With a third stage the fast edge swapped direction between tt and
ss_hot (scratch bench, schematic, A = 150 mV).

## Cause

The last pair's output common mode is vdd minus a resistor drop, and the inverter's threshold
follows the transistor corner. Their difference, up to 0.2 V, decided which edge had to travel
further, and with it the rise and fall delays.

## Fix

The last stage is now a pair of mirror-loaded amplifiers with swapped inputs. Their outputs swing
from about 0.4 V to vdd and switch at the differential zero, so the inverter threshold only moves
the edge by its slew. Rise and fall delays now match within 12 to 38 ps at every corner
(benches/blocks/ct_comp_tb.sp).

# ct_comp: offset

With a 10/0.35 input pair the offset was 7.4 mV sigma over 30 mismatch samples at tt (3 sigma
22 mV), above the 15 mV budget; a 4x larger pair brought it to 3.6 mV over 20 samples, so the input
pair carried most of it. The pair is now 20/0.35 and the offset is 4.7 mV sigma (14 mV at 3 sigma), at a cost
of about 10 ps of delay.
