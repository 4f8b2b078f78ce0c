# pulse_gen: pulse_p and pulse_n had different widths

## What failed

pulse_p came from an XNOR gate and pulse_n from an XOR gate, each followed by one inverter. Their
starts agreed within 5 ps but their ends differed by -39 to +49 ps over the corners (+13 ps at
tt, -39 ps at ss_hot, +49 ps at ss_cold and +33 ps at ff_cold, scratch bench at pw = 0, schematic).

## Cause

A static gate can only start a falling output from a rising input, so the XNOR was timed by the
opposite edge of each rail and ended on the other delay line's opposite transition. The delay of
a starved line for a rising and for a falling input differ by the gap between the thresholds of
its second stage and its restoring inverter, and that gap moves with the corner.

## Fix

Both outputs now come from the one XOR node: pulse_n through one inverter, pulse_p through two.
Both outputs carry the same line transition, at the cost of a start skew of about one inverter
(15 to 56 ps over corners in benches/blocks/pulse_gen_tb.sp).
