# pulse_gen: width against the ring period

## Design

pulse_gen now takes its starving current from the ring. ring_osc sinks iring_pg, an eighth of a
stage tail current, out of a PMOS diode in pulse_gen (2/0.5, the same as v2i's termination of
iring). A 1:1 PMOS copy feeds an NMOS diode, and the starving NMOS devices are 35 copies of it.
The ibias port is gone.

Each delay line now has two starved stages, each followed by a plain inverter. A starved stage
only starves its pull-down, and its node falls from vdd to the threshold of the inverter behind
it, so the stage takes about C x vdd/2 / I. The timing line always sees a rising input. The width
capacitors are NMOS gates whose source and drain take the inverted code bit, so they need no pass
switch and no floating node. The midpoint of each line (after the first stage and its inverter)
feeds a second XOR, and tap_p rises at the pulse centre and falls at the next data edge.

## What failed

The width does not follow the ring period over the corners. The table gives the width at pw = 3,
rising and falling edges averaged, in the old scratch copy of the block testbench with an ideal
sink at the ring's iring_pg current in place of the ring
(`build/h_pulse/scratch/pg_ideal_*_tb.sp`, schematic). The ring currents are those of a ring at
its 625 MHz code with 15 fF on every phase, an idle v2i and phase_det
(`build/h_pulse/scratch/ring_code_tb.sp`: 8.07, 7.38, 7.24 and 9.41 uA at tt, ss_hot, ss_cold and
ff_cold, each within 0.1% of 625 MHz).

| version | tt | ss_hot | ss_cold | ff_cold | spread |
|---|---|---|---|---|---|
| committed design, fixed 10 uA (block testbench) | 293 ps | 342 ps | 313 ps | 267 ps | 25% |
| ring copy, L = 0.5 mirror, 1 x 1 um capacitors | 341 | 409 | pw 7 failed | 296 | 33% |
| ring copy, starving NMOS at L = 0.15 | 719 | 748 | pw 0 733 | 563 | |
| twice the ring copy less a res_xhigh_po current | 318 | 392 | 376 | 274 | 37% |
| ring copy, 1 x 0.8 um capacitors (landed) | 302 | 367 | 365 | 259 | 36% |

Spread is (max - min) / tt. The landed version with the real ring is in the results below.

## Cause

The ring and the starved line move in opposite directions over the corners. To hold 625 MHz the
ring needs 9 to 10% less tail current at ss_hot and ss_cold than at tt and 17% more at ff_cold,
so its delay per unit of current is shorter at the slow corners. A starved CMOS line at a fixed
current is slower at the slow corners: the capacitor part alone (pw 7 less pw 0) grew by 8.5% at
ss_hot and fell by 10% at ff_cold at the ring's currents, and the plain inverters, which took
about 45% of the line delay at tt (node timing of one rising edge,
run `build/h_pulse/scratch/nodes_tt` on the resistor version), add more. Starving on the
ring copy therefore widens the spread that the fixed 10 uA had.

The short-channel mirror moved ff_cold the wrong way and broke ss_cold. The resistor current was
meant to rise at the fast corner and fall at the slow ones, but the poly resistor's temperature
coefficient dominated (more current at 125 C, less at -40 C), so it made the spread worse.

## Fix still open

The width must come from a delay that behaves like a ring stage. Two ways are left:

- delay stages that copy the ring stage (differential pair, PMOS triode loads at the ring's load
  bias, tail from iring_pg), which needs the ring's vload as a port of ring_osc or a replica
  swing loop inside pulse_gen;
- a starving current that is the ring copy less a current set by the process alone (an NMOS near
  its zero-temperature-coefficient gate voltage from a resistor divider of vdd). The first-order
  numbers above ask for that current at 0.62 (ss) and 1.41 (ff_cold) of its tt value.

## Results

Block testbench benches/blocks/pulse_gen_tb.sp, schematic. Each generator takes iring_pg from
its own ring_osc at the corner's code (tt 194, ss_hot 124, ss_cold 219, ff_cold 303), with a
bias block, an idle v2i, a phase_det on tap_p and 15 fF on every phase. Share is the width over
the ring period measured in the same run; tap is tap_p's rise against the centre of pulse_p.

The rings in this testbench did not run at 625 MHz at those codes, although the same codes gave
624.4 to 624.9 MHz in the ring-only scratch deck, so the share against the measured period is
not the share at 625 MHz. The phase detector on tap_p and the injector are the loads that differ,
and the cause was not found. The row against 1600 ps gives the share at 625 MHz, since iring_pg
depends on the code and not on the frequency. The phase detector in these runs was the version
current when each run started.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ring frequency in the bench | 587.6 MHz | 521.1 MHz | 519.2 MHz | 692.6 MHz |
| width pw 0, rising / falling | 215 / 215 ps | 263 / 263 ps | 273 / 273 ps | 189 / 189 ps |
| width pw 3, rising / falling | 325 / 325 ps | 383 / 383 ps | 402 / 402 ps | 287 / 288 ps |
| width pw 7, rising / falling | 489 / 490 ps | 553 / 554 ps | merged at 1 UI, 580 to 600 at 2 UI | 440 / 442 ps |
| pw 3 in UI | 0.406 | 0.479 | 0.503 | 0.360 |
| pw 3 against 1600 ps | 0.203 | 0.240 | 0.251 | 0.180 |
| pw 0 / 3 / 7 against the measured period | 0.126 / 0.191 / 0.287 | 0.137 / 0.200 / 0.288 | 0.142 / 0.209 / no figure | 0.131 / 0.199 / 0.305 |
| tap_p against the centre, pw 0 / 3 / 7 | -19 / +4 / +10 ps | -79 / -9 / +13 ps | +0 / +17 / no figure | +1 / +8 / +12 ps |
| rise-fall difference, worst code | 1.3 ps | 1.0 ps | no figure | 1.4 ps |
| pulse_p-pulse_n width difference | 12.0 ps | 15.5 ps | no figure | 15.8 ps |
| delay, input crossing to pulse_p | 258 ps | 331 ps | 333 ps | 200 ps |
| power, PRBS density / every UI | 0.486 / 0.95 mW | 0.444 / 0.86 mW | no figure | 0.527 / 1.03 mW |

The ss_cold run stopped at pw 7, where the pulses of edges one UI apart merge; its other figures
come from the measure lines of that run, and it printed no power. The pw 3 width spans 288 to
402 ps (40% of the shortest, 0.36 to 0.50 UI), so the locked row holds at every corner. Against
the period measured in the same run the pw 3 share spans 0.191 to 0.209 (9%), but only because
the rings themselves ran between 519 and 693 MHz at their nominal codes. Against 1600 ps, which is
what the lane sees at 625 MHz, the spread is 40%.
