# pulse_gen: starved PMOS did not charge its node

## What failed

With the starving PMOS at L = 1 um, fed by a 2/1 diode at 10 uA, and placed between the switching
PMOS and the output, the first stage of each delay line rose by less than 0.3 V in 700 ps and
the lines never switched (scratch bench at tt, schematic).

## Cause

The kit's long-channel PMOS needs about 1.35 V of source-gate voltage for 10 uA at 2/1, so the
reference sat at 0.45 V. Placed next to the output, the starving device lost the drop of the
switching PMOS from its source-gate voltage and the kick of its neighbours on the shared gate
line; both took it from moderate inversion to near threshold, where its current collapsed.

## Fix

The starving devices went back to the rails, at 0.5/0.3 (PMOS) and 0.5/0.5 (NMOS) so that they
run with more overdrive, and both bias lines got 4/4 gate capacitors. The charge shared from the
internal node at turn-on is kept small by the small starving devices.

The PMOS side is no longer starved. Each starved stage now discharges its node with the NMOS
current only and a plain inverter follows it (edge-pulse-gen-tracking.md).
