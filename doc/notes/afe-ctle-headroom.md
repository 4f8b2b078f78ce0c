# ctle: input pair headroom

## What failed

The first CTLE used a standard-threshold pair (4 x 4 um, L = 0.18 um) over 2 um / 1 um tail
units. With the input common mode at 0.9 V from the driver, the sources sat at 0.095 V at tt and
0.054 V at ss_cold. The tails were in triode, each carried 330 uA instead of 520 uA, and the
stage had a DC gain of +3 dB at tt and +5 dB at ss_cold instead of attenuating.

## Cause

The pair's Vgs with body effect (0.8 V at tt) leaves almost nothing for the tail at a 0.9 V input
common mode. The input common mode is fixed by the driver through the termination, so it cannot be
raised.

## Fix

- The pair is `nfet_01v8_lvt`, 16 x 5 um at L = 0.15 um, which keeps it near weak inversion
  (Vgs 0.65 V at tt).
- The tails are 56 units of 4 um / 0.5 um (Vdsat 0.08 to 0.10 V).

The sources now sit at 0.25 V (tt), 0.24 V (ss_hot), 0.17 V (ss_cold) and 0.28 V (ff_cold), and
each tail carries 495 to 517 uA.

## Hazard that remains

The source of the low side follows its gate, so a large single-ended swing still pulls its tail
into triode. We saw this with an early stand-in channel whose outer level was about +-190 mV a
side at the pads: the outer level at ss_cold came out 3.9 times the inner level instead of 3. The
project channel loses 5.65 dB at DC, so the pads swing about +-105 mV a side and the ratio stays at
3.0 to 3.1 at every corner. A channel with much less DC loss would bring the expansion back. The
fix then is to take the CTLE input from a tap in the middle of the termination legs, which halves
the swing at the gates.
