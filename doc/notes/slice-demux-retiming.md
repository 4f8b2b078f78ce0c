# Demux retiming and word latches

## Design

demux14 never sees its bank clock. Its clk port takes clk_fix, the fixed ring phase that also
clocks clk_div, and every storage element runs from clk_fix, clk2 or clk4 (clk_sym). The slicers'
SR latches hold msb and lsb for a whole bank period (1.6 ns), so one edge-triggered retiming flop
can take them, provided its capture edge is far enough from the moment they change. The static bit
edge selects that edge. Behind the flop the block is level-sensitive. Each latch is open while clk
is low in one clk period of the clk4 period, numbered from the clk4 rising edge:

| stage | open while clk is low in period | clk2, clk4 | holds |
|---|---|---|---|
| retiming flop (msb, lsb) | captures on the clk rising edge (edge = 0) or falling edge (edge = 1) | | the bank's symbol |
| take1 latches | 1 | high, high | the symbol before the newest (to d5:d4) |
| word latches | 2 | low, high | d7:d6 from the flop, d5 ... d0 from the symbol latches |
| take3 latches | 3 | high, low | the oldest symbol (to d1:d0) |
| take2 latches | 4 | low, low | the third symbol (to d3:d2) |

Each enable is a NAND3 of ck_b (clk inverted in the block) with clk2 and clk4 or their
complements, and an inverter. clk2 and clk4 change a divider delay (264 to 457 ps) after the clk
rising edge, while ck_b is low and holds every enable shut, so the enables cannot glitch. Every
latch, including both halves of the retiming flop, is a static transmission-gate latch with a
clocked feedback inverter (8 transistors). The select is a pair of transmission gates that passes
the buffered clk or its complement to a two-inverter retiming clock driver.

The phase latches close at the clk rising edge, which is also where the retiming flop launches its
next symbol when edge = 0. Their enables shut two gates after clk (ck_b and the NAND3), while the
flop output moves only after ck_b, ck, the select, two inverters and the slave latch. The newest
word latches take the slave's feedback node, one inverter later still. With edge = 1 the flop
output moves half a period before the latches close.

The word read at a clk4 rising edge holds, as its newest symbol, the one captured 3 clk periods plus
the divider delay earlier with edge = 0, and half a period less with edge = 1 (figure
`word_latency_*_periods`). That is one bank period later than in the previous flop design (3.31
and 2.81 periods against 4.30 and 3.80 at ss_cold), for both edges, so the order of the two banks' symbols within a word pair, and thus the pair-order bit of the
edge table, is unchanged.

## Bench

`benches/blocks/demux14_tb.sp`, schematic. clk_fix comes from a 2/4 um inverter and drives the real
clk_div and two demux14 (one with edge = 0, one with edge = 1), as in the slice. clk4 and clk_word
also drive a logic input and 30 fF of wire, and every d output drives a logic input and 10 fF. Each
demux has its own PRBS7 stream (88 symbols) from a 0.84/1.68 um inverter, the size of the therm_dec
output. The stream of the edge = 0 demux is timed from the clk_fix rising edges and that of the
edge = 1 demux from the falling edges. The data change x after the capture-side clock edge is half a
period for the first and last symbols, and sweeps -160 to 540 ps in between (8 ps steps from 28 to
340 ps, 20 ps outside). One transient of 150 ns covers everything, with KLU and a 5 ps step.

Words are read at every clk4 rising edge from 16 ns on, and the four symbols of each word are
lined up with the pattern. Where x lies before the flop's capture instant, a symbol is taken at its
own clock edge, and past it the symbol before is taken once more. Every bit that changes is thus
made or missed at a known x. The bad zone runs from the latest x made to the earliest x missed (or
the other way round where they overlap), and is given against the clk_fix rising edge at the demux
pin. A bit that does not change must come out right, and at the half-period x every symbol must
(`word_errors_*`). Setup and hold of the word are the distances from each clk4 rising edge to the
last d change before it and the first after it, over all words. Power is each supply's mean over
whole clk4 periods of the read words. `cpu_seconds` is the CPU time of the ngspice process after the
transient, read from ps in whole seconds.

## Results

Schematic, `benches/blocks/demux14_tb.sp` as above, run folders `build/h_demux/new_CORNER`. The CPU
row is the user and system time of each run from `time`. These runs still printed ngspice's
"analysis time", which turned out to be wall-clock time on a machine shared with other jobs, so the
bench now reads the process CPU time from ps. The ss_hot run predates the latency figure.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bad zone, edge = 0 (ps) | 180 to 196 | 240 to 264 | 239 to 247 | 147 to 155 |
| bad zone, edge = 1 (ps) | 964 to 988 | 1000 to 1016 | 1039 to 1063 | 947 to 955 |
| symbols with one new and one old bit, edge = 0 / 1 | 1 / 0 | 0 / 2 | 0 / 0 | 0 / 0 |
| smallest margin with the better edge (ps) | 384 | 368 | 388 | 396 |
| wrong symbols outside the zones, edge = 0 / 1 (80 each) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| word setup before the clk4 rising edge, edge = 0 / 1 (ps) | 3871 / 3718 | 3817 / 3454 | 3837 / 3542 | 3894 / 3764 |
| word hold after the clk4 rising edge, edge = 0 / 1 (ps) | 2499 / 2527 | 2561 / 2596 | 2521 / 2556 | 2465 / 2490 |
| newest symbol's capture to its read, edge = 0 / 1 (clk periods) | 3.23 / 2.73 | | 3.31 / 2.81 | 3.18 / 2.68 |
| power of one demux, edge = 0 / 1 (uW) | 196 / 201 | 180 / 187 | 173 / 178 | 213 / 219 |
| clk_div power (uW) | 179 | 165 | 157 | 194 |
| two demux and clk_div (uW) | 575 | 533 | 508 | 626 |
| CPU time of the bench (s) | 319 | 314 | 316 | 361 |

Every word outside the bad zones was right at every corner, with both edges, and the word is steady
for at least 3.4 ns before and 2.4 ns after the clk4 rising edge. The zones for the two edges lie
756 to 808 ps apart, so the better edge keeps at least 368 ps from a data change.

The edge table must serve every corner, so its switch points have to clear the zones of all four
corners at once: 147 to 264 ps for edge = 0 and 947 to 1063 ps for edge = 1. Switching to edge = 0
at a data change of 605 ps after the clk_fix rising edge and back to edge = 1 at 1405 ps keeps
341 ps at every corner. The lane's present rule switches at 400 and 1200 ps (0.5 and 1.5 UI), which
leaves 136 ps at ss_hot and 137 ps at ss_cold. The rule should move to 0.76 and 1.76 UI. The previous
design's zones lay close to these (table below), so the same holds for it.

## Before and after

The same bench with the previous design (twenty master-slave flops, 342 MOSFETs a demux), run
folders `build/h_demux/old_CORNER`:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bad zone, edge = 0 (ps) | 166 to 190 | 219 to 251 | 243 to 251 | 126 to 142 |
| bad zone, edge = 1 (ps) | 918 to 926 | 931 to 979 | 955 to 979 | 894 to 910 |
| smallest margin with the better edge (ps) | 364 | 340 | 352 | 376 |
| wrong symbols outside the zones, edge = 0 / 1 (80 each) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| word setup / hold at the clk4 rising edge (ps) | 2868 / 3476 | 2762 / 3552 | 2760 / 3552 | 2918 / 3426 |
| newest symbol's capture to its read, edge = 0 / 1 (clk periods) | 4.22 / 3.72 | 4.30 / 3.79 | 4.30 / 3.80 | 4.17 / 3.67 |
| power of one demux, edge = 0 / 1 (uW) | 335 / 337 | 315 / 311 | 297 / 294 | 370 / 366 |
| two demux and clk_div (uW) | 839 | 781 | 737 | 917 |
| CPU time of the bench (s) | 603 | 594 | 579 | 628 |

The new design has 194 MOSFETs a demux, so the two banks carry 388 of the slice's MOSFETs instead
of 684. The bench's CPU time drops by 42 to 47% at the same stop time, step and solver, and the power
of a demux by about 40%. With clk_div, the two demux took up to 917 uW before (ff_cold), above the
0.9 mW budget, and now take at most 626 uW. The word is read one bank period later than before, for
both edges.

## Rejected: weak-keeper latches

The first version used 6-transistor latches: a transmission gate, an output inverter and an
unclocked keeper inverter of 0.42/1 um devices, 166 MOSFETs a demux. At tt (build/h_demux/first/
new_tt, the full bench and a 12 ns copy of it with internal nodes saved) the word latch node reached
only 0.96 V in its 820 ps window and d7 never switched (lowest 1.35 V), and the full bench stopped
because the first words matched no stretch of the pattern. Even at L = 1 um the keeper's NMOS is too
close in strength to the write path (a 0.84 um PMOS inverter in series with a 0.42 um transmission
gate), so every write became a slow fight. A keeper weak enough for ss_cold would need L = 4 um or
more, which puts about 28 fF of gate (two 0.42/4 um devices) on each latch output. The latches now
use clocked feedback, which adds 28 MOSFETs a demux and removes the contention.
