# Channel ladder: loss shape and S-parameter overflow

## Loss shape

The channel must lose 7 dB at 625 MHz, stay a 50 ohm line, and fit in 30 ladder sections a side
that hold to 3 GHz. The 30 sections limit the line's delay to about 0.5 ns. We first tried a
conventional package trace (15 um x 12 um copper, skin and dielectric loss only), which needs
about 520 mm to lose 7 dB, a delay of 3.2 ns. Raising the skin resistance until 85 mm was enough
took 11 times the surface resistance of smooth copper. Its internal inductance then put the
line's impedance at 78 ohm at 625 MHz, which is no longer a 50 ohm trace.

The cause is general. A 7 dB loss at 625 MHz needs roughly 80 ohm of series resistance a side,
and a 0.5 ns line has about 98 ohm of series reactance at that frequency, so any line within the
section budget sits at the RC to LC transition whatever supplies the resistance. Copper of the
size that gives this resistance is thinner than two skin depths at 625 MHz.

We kept a physically consistent fine-line trace and set its length for 7 dB. Its loss is mostly
resistive below 1 GHz, and the skin branches take over above the 2.2 GHz corner. The other rows
come from a distributed model of the same kind of line (conductor R_dc sqrt(1 + jf/f_skin), er 3.3,
tan d 0.015), not from a ladder.

| trace (copper, smooth) | length for 7 dB | delay | loss at DC | loss at 3 GHz |
|---|---|---|---|---|
| 4 um x 4 um (kept) | 85 mm | 515 ps | 5.65 dB | 9.4 dB |
| 5 um x 5 um | 123 mm | 743 ps | 5.3 dB | 10.0 dB |
| 8 um x 8 um | 266 mm | 1.6 ns | 4.7 dB | 13.0 dB |
| 15 um x 12 um | 524 mm | 3.2 ns | 3.5 dB | 16.2 dB |

Note that the driver's outer level arrives at the receiver near 200 mV rather than the 378 mV that
a low-loss channel would give, and the unequalised eye is already open (about 118 mV an eye at the best
phase, from an ngspice transient of the bench driver and the channel into 50 ohm and 200 fF a side,
254 symbols at 1.25 GBd, linear elements only so no corner applies).

## S-parameter overflow

The first pulse-response check failed with a reference peak of 1e12 V against 0.254 V from ngspice.
The FFT evaluates the ladder up to 500 GHz, far above its cutoff, where the ABCD product reaches
1e105. scikit-rf's conversion forms S12 from AD - BC by subtraction, and the mixed-mode transform
carried that error into SDD21. The cascade is now renormalised at
every step and S21 is taken from the denominator alone (every element has a unit determinant).
ngspice and the FFT now agree to 0.15 mV on a 254 mV peak, at the same time step.
