# Eye bench: second channel, threshold DACs and span

## Design

The eye bench runs the driver, a channel, rx_term, the CTLE loaded by ct_comp and six clocked
slicers with their th_dacs, once on each channel at every corner. The package trace (cell
`channel`) keeps the locked row names. The conventional trace (cell `trace`) loses the same 7 dB
at 625 MHz but only 3.27 dB at DC, so its outer level is higher and its eye relies more on the
CTLE's peaking (see `fixtures-channel.md`). The two channel decks run in parallel.

Every slicer threshold comes from its own th_dac, biased from the bias block and referred to the
CTLE's cm_ref. The codes are tied to the rails at the nominal level midpoints (0 and +-2/3 of the
tt outer level of each channel, 200 and 236 mV), through the step that the span run of the same
corner measures. The middle DACs have range tied low and the outer DACs high. The eye figures are
taken at the CTLE output, so the thresholds matter here only through their load and kickback.
Channel 1 read 131.73 mV at tt against 131.86 mV from the earlier bench (ideal 1.2 V thresholds
through 10 kohm, 40 settling symbols, 5 ps maximum step, `build/h_eye/base_tt`).

The span is the largest threshold reachable at the slicer input. One outer slicer with its th_dac
at code 127 and range 1 sits beside a front end at rest, which sets cm_ref and the CTLE output
common mode. An operating point reads that common mode and the DAC's output, and the slicer input
then ramps from 0.6 to 1.5 times the DAC output over 240 clocks (1.5 mV a clock at tt) through
1 kohm a side. The span is the middle of the last input read low and the first read high. The
outer level on either channel, plus 50 mV, must fit inside it:

    span_margin_mv = span_mv - (max(outer_mv, outer2_mv) + 50)

| figure | meaning |
|---|---|
| worst_mv, outer_mv | package trace: worst of the three eyes at one common phase, and half the distance between the +3 and -3 medians there |
| worst2_mv, outer2_mv | the same on the conventional trace |
| span_mv, span_margin_mv | threshold at code 127 and range 1 at the slicer input, and what is left of it |
| cpu_min | CPU minutes of the bench and its ngspice runs |

edge_ui, width_ui and out_cm_v are still printed for the package trace. The pad eyes and the
conventional trace's edge and width go to `eye.log`.

## Results

Schematic, `benches/eye.py` run by hand with the environment of `benches/blocks/ring_corners.py`
(cells rx_term, ctle, ct_comp, slicer, th_dac, bias) and the new ctle and th_dac ports, 142
symbols (12 settling, 127 counted), KLU, 20 ps maximum step. th_dac was being resized while these
runs were made. The tt, ss_cold and ff_cold columns used the th_dac with 169 um ladder units and
6 x 6 um output caps (runs `build/h_eye/final_CORNER`). The ss_hot column used the same th_dac with
7 x 7 um caps (`build/h_eye/th169_ss_hot`). At ss_cold that cap change moved worst2_mv by less than
0.01 mV and span_mv by 1.4 mV (`build/h_eye/th169_ss_cold` against `build/h_eye/final_ss_cold`).

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| worst_mv | 131.73 | 152.78 | 155.24 | 110.64 |
| outer_mv | 199.64 | 239.57 | 243.49 | 171.69 |
| worst2_mv | 110.59 | 151.09 | 144.29 | 86.15 |
| outer2_mv | 234.49 | 277.66 | 285.22 | 201.68 |
| span_mv | 440.42 | 424.80 | 427.66 | 459.76 |
| span_margin_mv | 155.93 | 97.14 | 92.44 | 208.08 |
| CTLE output common mode (V) | 1.290 | 1.118 | 1.181 | 1.453 |
| cpu_min | 9.30 | 9.06 | 9.99 | 10.06 |

The conventional trace's outer level at ss_cold is 285 mV, below the 312 mV that the design review
estimated, and the span leaves 92 mV beyond the 50 mV guard there. Its eyes are 2 to 25 mV
smaller than the package trace's, and its full swings take 0.33 to 0.36 UI against 0.20 UI.

## CPU time

The bench is over its budget of 4 CPU minutes a corner. The load average was 14 to 19 on 8 cores
during these runs, which inflates the CPU time of every process; by how much was not measured.

| change | effect | run |
|---|---|---|
| real th_dacs in place of ideal thresholds | about three times the CPU of the old deck a channel | `build/h_eye/new_tt`, 40 settling symbols, 675 CPU s for both channels and the span |
| KLU and a 20 ps maximum step (from 5 ps) | 72 CPU s against 162 CPU s on the old one-channel deck, worst_mv 131.83 against 131.86 | `build/h_eye/speed/klu20` against `build/h_eye/base_tt` |
| 12 settling symbols in place of 40 | worst and outer unchanged to 0.01 mV on both channels at tt (windows from symbol 8 to 36 compared) | `build/h_eye/new_tt` waves |
| conventional trace at 120 sections and three skin branches (from 200 and four) | about half the ladder elements | `build/h_eye/tt2` against `build/h_eye/new_tt` |
| `.option bypass=1` | 12% less CPU over 40 ns, but the operating point's gmin stepping failed | `build/h_eye/exp2`, not taken |
| 40 ps maximum step | 11% less CPU, but the CTLE output moved by up to 10.8 mV | `build/h_eye/exp2`, not taken |

The six th_dacs hold 420 of the deck's 607 MOSFETs, and device evaluation takes about 70% of
the transient time, so the DACs set the cost. Expanding the kit's subcircuits takes about 20 CPU
seconds a deck before the transient starts, paid three times a corner. The remaining choices are a
lighter bench (a channel on fewer corners, or shared DACs between the even and odd banks) or a
larger budget.

The next round (a driver without breakpoints, 8 settling symbols) is in eye-bench-cpu.md.

## Failures met and fixed

- The first run of both channels (`build/h_eye/new_tt`) failed in the measurement: the
  conventional trace's eye lies near 4.7 UI, and the delay sweep ran past the end of the record.
  Each channel's run is now longer by its delay in whole UI, and its sweep starts there.
- The bench runs under the system Python, which has numpy but not scipy or scikit-rf, so the
  channel module imports those only where it fits and checks the ladders.
