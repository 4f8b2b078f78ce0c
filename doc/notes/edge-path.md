# Edge path: ct_comp and pulse_gen

The edge path turns every middle crossing of the CTLE output into one CMOS pulse for the
injector and the phase detector. ct_comp decides the sign of the CTLE output against 0 V, and
pulse_gen makes a pulse of programmable width at every edge of the decision, rising or falling.
The pulse generator follows the XOR-with-delay-line scheme of "Realization and optimization of a
clock and data recovery circuit based on injection locking of a ring oscillator, targeting
nanometric technologies for space applications" (D. Vert, doctoral thesis, University of
Bordeaux, 2022), section 3.3.3, "Proposed injection block: pulse generator and V-to-I converter",
with a current-starved delay in place of a fixed delay line.

All figures below are from the schematic, with junction areas and the estimated wire loads in
the block files.

## ct_comp

Four stages, all biased from ibias (10 uA into a 2/0.5 diode, mirrored by unit copies):

| stage | devices | current | purpose |
|---|---|---|---|
| input pair | NMOS 20/0.35, res_high_po_0p35 l = 1.5 loads | 240 uA | offset and first gain; the output common mode is about 1.5 V |
| second pair | NMOS 4/0.25, res_high_po_0p35 l = 3.35 loads | 180 uA | more gain and a common mode near 1.1 V |
| output amplifiers | two NMOS 1.4/0.2 pairs with PMOS 1.75/0.15 mirrors, inputs swapped | 2 x 150 uA | full-swing single-ended nodes that switch at differential zero |
| output inverters | PMOS 2.5, NMOS 1.8 | dynamic | drive pulse_gen's input and 10 fF of wire |

The output amplifiers set the decision point at the differential zero, so the inverters'
thresholds, which move with the corner, do not shift it. The input common mode has no measurable
effect from 1.0 to 1.4 V (delays within 3 ps and power within 2% in the same bench with the
common mode changed).

Offset, from 30 seeded mismatch samples at tt (DC sweep, the kit's mismatch switch on; offset is
the mean of the out_p and out_n switching points): sigma 4.7 mV, mean 1.1 mV, so 3 sigma is
14 mV against the 15 mV budget. The input pair dominates, and the second pair's share is kept
small by the first stage's gain.

## pulse_gen

Both inputs are buffered (data = not in_n, data_n = not in_p). Each buffered rail drives an
inverting delay line, and a static XOR compares data with its delayed copy (late, late_n). A
rising data edge reaches the XOR only through data_n and its own line, a falling edge only
through data and the other line, and at that moment both lines see a falling input, so the two
edge directions are timed by identical circuits. pulse_n is one inverter after the XOR node and
pulse_p two.

Each delay line has two current-starved inverters and a restoring inverter. The starved stages
alternate between the PMOS and the NMOS current, so their sum goes as C x vdd / I and not with
the switching thresholds. The starving devices are 28 copies of 0.5-wide bias devices (about
280 uA). Each starved node carries three binary-weighted NMOS gate capacitors (2/1 um per unit)
behind pass switches set by pw2..pw0; an idle capacitor is clamped to ground.

| code | width tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 137 ps | 196 ps | 148 ps | 109 ps |
| 1 | 188 | 245 | 207 | 158 |
| 2 | 240 | 294 | 261 | 211 |
| 3 | 295 | 345 | 316 | 268 |
| 4 | 347 | 394 | 367 | 323 |
| 5 | 402 | 444 | 422 | 381 |
| 6 | 455 | 493 | 474 | 437 |
| 7 | 509 | 543 | 529 | 496 |

(Scratch sweep of all eight codes, second edge after a 1.6 ns gap, pulse_p at vdd/2.) About
0.4 UI (320 ps) is pw = 3 at tt and ss_cold, pw = 2 to 3 at ss_hot and pw = 4 at ff_cold. The
step is 50 to 57 ps (0.06 to 0.07 UI) and the code range covers 0.25 to 0.6 UI at every corner.

## Results

Block benches benches/blocks/ct_comp_tb.sp and benches/blocks/pulse_gen_tb.sp, each run at the
four corners with the corner's model header and the block netlist included after the title line.

ct_comp_tb drives two comparators with the same PAM4 pattern (symbols one UI long, every
transition a ramp behind 800 ohm and 50 fF, 10-90% edge at the pins about 0.32 UI) at A = 150 mV
and A = 300 mV, common mode 1.2 V, each loaded by a pulse_gen input inverter and 10 fF.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| delay, inner crossing at A = 150 mV, worst edge | 277 ps | 319 ps | 284 ps | 243 ps |
| delay, outer crossing at A = 300 mV, best edge | 204 ps | 246 ps | 226 ps | 169 ps |
| delay spread (the two above) | 73 ps | 73 ps | 58 ps | 74 ps |
| spread of the edges pulse_gen uses, all eight crossings | 54 ps | 76 ps | 47 ps | 39 ps |
| out_p / out_n skew | 26 ps | 12 ps | 14 ps | 38 ps |
| power (ibias included) | 1.26 mW | 1.11 mW | 1.07 mW | 1.36 mW |

pulse_gen_tb drives three generators (pw = 0, 3, 7) with complementary 60 ps edges behind 1 kohm
and 10 fF; each output is loaded by 30 fF (v2i, phase detector and wire). Four edges come two UI
apart, then eight one UI apart.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| width pw = 0, rising / falling edge | 137 / 137 ps | 196 / 196 ps | 149 / 149 ps | 109 / 109 ps |
| width pw = 3, rising / falling edge | 293 / 293 ps | 342 / 342 ps | 313 / 313 ps | 267 / 267 ps |
| width pw = 7, rising / falling edge | 503 / 503 ps | 533 / 533 ps | 522 / 522 ps | 492 / 492 ps |
| rising minus falling width, worst code | 0.3 ps | 0.1 ps | 0.3 ps | 0.7 ps |
| width spread over the pattern, worst code (pw = 7) | 48 ps | 48 ps | 82 ps | 57 ps |
| pulse_p / pulse_n width difference | 13 ps | 17 ps | 60 ps | 16 ps |
| pulse_p / pulse_n edge skew | 18 ps | 30 ps | 56 ps | 15 ps |
| delay, input crossing to pulse_p start (pw = 3) | 242 ps | 310 ps | 315 ps | 188 ps |
| power at one edge per two UI (PRBS7 middle-crossing density), pw = 7 | 0.51 mW | 0.46 mW | 0.41 mW | 0.58 mW |
| power at one edge every UI, pw = 7 | 0.94 mW | 0.80 mW | 0.73 mW | 1.08 mW |

The width's corner spread is 87 ps at pw = 0, 75 ps at pw = 3 and 41 ps at pw = 7.

A scratch run of ct_comp driving pulse_gen (pw = 3) on the same PAM4 pattern puts the pulse start
501 to 557 ps after the input crossing at tt (A = 150 mV), 601 to 678 ps at ss_hot and 422 to
464 ps at ff_cold. The spread over the eight crossing types is 25 to 78 ps (0.03 to 0.1 UI),
most of it from ct_comp.

## Open items

- ct_comp misses the 150 ps delay target at every corner (243 to 319 ps). An FO4 inverter in this
  kit takes 62 ps at tt and 80 ps at ss_hot (scratch run), and a decision on a 0.33 mV/ps ramp
  of +-50 mV followed by a rail-to-rail conversion costs more than two FO4 here. Within 1.5 mW we
  found no arrangement below about 200 ps at tt that kept its edges at every corner. The absolute
  delay shifts the sampling phase, which the PHASE state absorbs; the delay spread adds to the
  clock's data-dependent jitter and should be carried into the lock model.
- The crossing-dependent spread of ct_comp (39 to 76 ps on the edges that time the pulses) comes
  from its finite gain-bandwidth: a -3 to +1 transition crosses late in its ramp and leaves little
  overdrive. More gain-bandwidth needs more current than the budget allows.
- pulse_gen's width depends on the time since the previous edge: the first pulse after a long
  idle is up to 16 ps wider at pw = 3 and 45 ps wider at pw = 7 (tt), because the starved nodes
  are still settling 1.6 ns after an edge. The pulse centre moves by half of that.
- pulse_n leads pulse_p by one inverter delay at the pulse start (15 to 56 ps over corners), and
  at ss_cold pulse_n is up to 60 ps wider. v2i should take its timing from pulse_p.
- At one edge every UI pulse_gen draws 0.73 to 1.08 mW, above the 0.6 mW budget; at the PRBS7
  edge density it is within budget (0.41 to 0.58 mW).
- The mismatch figure is from a DC sweep at tt only; no mismatch run was made on pulse_gen.
