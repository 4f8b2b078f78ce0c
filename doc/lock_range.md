# Lock range of the injection-locked ring

The ring is locked by v2i, which turns every pulse of pulse_gen into a current pulse on two stage
tails: during a pulse it takes I_inj through a small copy of stage 0's pair (the pair's tail
injection) and takes the same current out of stage 2's tail. Both act on the stages' common mode,
which the ring sees at twice its frequency, so rising and falling data edges pull the same way.
Stage 2 is half an injection period from stage 0, so the two pulls add while their mean currents
cancel, and the free-running frequency does not move when injection is switched on.

I_inj is inj/16 of the iring current, and iring is one eighth of a stage's tail current, so
I_inj = inj/128 of the tail current and the lock range follows the ring current over codes and
corners. The default is inj = 15.

## How the lock bench measures it

`benches/lock.py` runs ct_comp, pulse_gen, v2i, ring_osc, phase_det and bias on the corner's
netlist. It finds the ring code nearest 625 MHz and measures f0 at that code with inj = 0, then
drives PRBS7 PAM4 at the CTLE output (200 mV outer level, 1 kohm a side, raised-cosine edges of
0.3 UI 10-90 %, 1.2 V common mode) at 2 f0 (1 + 1.05 %) and 2 f0 (1 - 1.05 %). A side holds when the
ring's ph0 crossings show no slip and the mean phases of the three pattern periods after 150 UI lie
within 0.03 UI of each other. range_pct then comes from the two locked phases (sin theta = offset /
range). If a side is lost the bench prints held = 0 and, as range_pct, the larger of 1.05 and
0.5 % at which both sides held (0 if neither did).

f0 and the code search are run with the same PRBS edges running at 3 % below the baud, because the
solver reads the ring about 1 % fast with a still input at the bench's 10 ps steps
(notes/clock-lock-bench-f0.md).

## Results at the default code

Schematic, `signoff sim signoff/crux_ring.toml lock --corner <corner>`, inj 15, pw 3. The phase
spread is the peak-to-peak ph0 crossing phase over the 381 held UI, and early is the mean of
phase_det's output over the same window.

| corner | ring code | f0 (MHz) | held | range_pct | spread +/- (UI) | early at +1.05 / -1.05 % | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 194 | 625.01 | 1 | 1.403 | 0.117 / 0.179 | 0.80 / 0.16 | 343 |
| ss_hot | 124 | 624.37 | 1 | 1.458 | 0.129 / 0.187 | 0.78 / 0.18 | 404 |
| ss_cold | 219 | 623.90 | 1 | 1.574 | 0.096 / 0.198 | 0.75 / 0.15 | 351 |
| ff_cold | 303 | 624.86 | 1 | 1.221 | 0.146 / 0.166 | 0.84 / 0.04 | 381 |

The range is above the 1.1 to 1.2 % aimed at in the plan at tt and the slow corners. A lower code
was tried with the phase detector of that time: inj 12 gave 1.14 % at tt, 1.25 % at ss_hot and
1.37 % at ss_cold, but lost +0.95 % at ff_cold, and inj 14 still lost +1.05 % at ff_cold (its phase
moved 0.032 UI over the three periods). The spread of the range over corners follows pulse_gen's
pulse width (267 ps at ff_cold against 342 ps at ss_hot at pw 3) more than the ring current, so a
single code cannot hold 1.1 to 1.2 % at every corner; this is left open.

With v2i's patch tests/faults/v2i_differential.patch applied to a copy (differential injection on
stage 0's outputs, none on stage 2), the ring held at none of +-1.05, +-0.95 and +-0.5 % at tt
(schematic, lock bench run by hand on the patched copy, 832 s of ngspice CPU), and the bench
printed held = 0 and range_pct = 0.

## Long bisection

`make lock-bisect LOCK_CORNER=<corner> LOCK_INJ=<inj>` bisects each lock edge between 0.5 and 2.5 %
in five steps with trials of 150 UI and six pattern periods, and appends its result here.
