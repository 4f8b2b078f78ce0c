# Ring load bias loop: stability and headroom

## Relaxation oscillation

The first replica loop was a five-transistor amplifier driving an NMOS sink into a PMOS diode
that set the load gate, with 200 fF on the amplifier output. At ss_cold with the ring taken out,
the replica node swung between 0.08 and 1.28 V with a period of about 30 ns. The replica's NMOS has
its gate at vdd and acts as a cascode, so the replica node has a high impedance and the loop gain
was a few hundred; the dominant pole was far too high.

## Headroom

Regulating the replica at the stage's balance point (about 1.4 V) instead moved the amplifier inputs
up, but then the PMOS mirror of the amplifier left its input device with 0.07 V of drain-source
voltage at ss_cold, and the loop stuck 190 mV short of its reference. With the full-current replica
the inputs sit near 0.8 V, which leaves no room for a mirror above a tail source.

## Fix

The amplifier pair's drain on the reference side is the load gate itself: a PMOS diode that the
ring's loads mirror, so the loop has one high-impedance node. That node carries a 2 pF MIM capacitor
to vdd and is the dominant pole. The tail is 300 weak-inversion units of the ibias mirror, which need
about 0.1 V. The loop settles without ringing (ibias step of 10 % at ss_cold, scratch deck), with
20 mV of static error. One consequence: the ring's frequency settles over about 20 ns after the
start from the operating point, so every frequency measurement skips the first 20 to 25 ns.

Lowering the swing reference further (22 and 14 um divider arms) ran the amplifier out of range at
ss_cold full code (swing 0.93 Vpp, 465 MHz), so the divider stays at 21 and 15 um.

The divider has since been replaced by a fixed drop from ibias through a resistor, which does not
follow the supply (clock-ring-supply.md).
