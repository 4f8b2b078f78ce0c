# pulse_gen: width depended on the edge direction

## What failed

The first version switched each width capacitor by tying its source and drain to ground through
an NMOS switch and leaving them floating when the bit was off. Pulses after rising and falling
data edges came out 20 ps apart at pw = 0 (473 and 493 ps), 12 ps at pw = 3 and 1 ps at pw = 7
(scratch bench at tt, schematic, alternating edges 1.6 ns apart). The difference stayed the same
over ten edges and did not change when the two inputs were swapped.

## Cause

A floating capacitor terminal keeps the charge it had at the operating point. The two delay lines
start from opposite states, so their idle capacitors held different charges for the whole run and
loaded the two lines differently. The error shrank with the code because fewer capacitors were
idle.

## Fix

Every capacitor now sits behind a pass switch on its gate side, and an NMOS clamp driven by the
inverted code bit holds an idle capacitor at ground. The rising and falling widths now agree
within 1 ps at every code and corner (benches/blocks/pulse_gen_tb.sp).

The capacitors have since lost their pass switches. Their gates sit on the starved node and their
source and drain take the inverted code bit, so an idle capacitor is held at vdd and none floats
(edge-pulse-gen-tracking.md).
