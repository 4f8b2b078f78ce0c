# Channel ladders: loss shape, second channel and S-parameter overflow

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

## Second channel

The package trace's loss is mostly flat (5.65 dB at DC, 7.03 dB at 625 MHz), so it tests the CTLE
on a mild shape and gives a low outer level. The eye bench therefore also runs a conventional trace
(cell `trace`, `benches/fixtures/trace.sp`) of the same loss at 625 MHz, with no more than 3.5 dB
at DC. Both ladders come from `benches/fixtures/channel.py`, which holds each trace as one `Trace`
record, and both sit between the same 200 fF pads (the driver's and rx_term's).

| | package trace (`channel`) | conventional trace (`trace`) |
|---|---|---|
| copper, smooth | 4 um x 4 um | 16 um x 12 um |
| laminate | er 3.3, tan d 0.015 | er 3.3, tan d 0.02 |
| length, delay | 85 mm, 515 ps | 510 mm, 3.09 ns |
| skin corner | 2.18 GHz | 186 MHz |
| loss at DC, 625 MHz, 1.25 GHz, 3 GHz (dB) | 5.65, 7.03, 7.83, 9.40 | 3.27, 7.00, 9.58, 16.75 |
| sections a side, skin branches | 30, 2 | 120, 3 |
| ladder against the distributed line | 0.14 dB to 3 GHz | 0.18 dB to 2 GHz |

The conventional trace is close to the last row of the first table: a 7 dB loss at 625 MHz with
little flat resistance needs half a metre of line. Its ladder first had 200 sections and four skin
branches to hold 0.2 dB to 3 GHz, but with it the eye deck of the second channel took about half
as much CPU again as the first channel's (tt, schematic, `build/h_eye/new_tt`, read from the
process times while both ran). With 120 sections and three branches it holds 0.18 dB to 2 GHz,
where the line already loses 12.4 dB, and 0.52 dB at 3 GHz on 16.2 dB. The loss curves of both
channels are in `doc/plots/channel_loss.png`.

`tests/test_channel.py` runs every check on both ladders: S21 from ngspice against scikit-rf, the
pulse response from ngspice against an FFT of S21, the loss at 625 MHz, the section count against
the distributed line (with half the sections failing it) and the skin and dielectric fits.

## S-parameter overflow

The first pulse-response check failed with a reference peak of 1e12 V against 0.254 V from ngspice.
The FFT evaluates the ladder up to 500 GHz, far above its cutoff, where the ABCD product reaches
1e105. scikit-rf's conversion forms S12 from AD - BC by subtraction, and the mixed-mode transform
carried that error into SDD21. The cascade is now renormalised at
every step and S21 is taken from the denominator alone (every element has a unit determinant).
ngspice and the FFT now agree to 0.15 mV on a 254 mV peak, at the same time step.
