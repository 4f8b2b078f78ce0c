# Logic bench, first runs

The first runs of `benches/logic.py` found four faults in the logic's first cut. Every figure
below comes from the logic bench on the slice model (model), with the test values in
`tests/cases/logic_corner_*.txt`, which are not a corner's. The corner files from the block runs
were not there yet. The ring's frequency at its reference code in those files was moved off 625 MHz
after the first runs, so that FREQ has a fraction of a code to resolve.

## phase_det sign

fll stepped pdtrim up on a majority of early samples in LOCK, and the ring code up in RUN. The
model reads early when wrap(e + t_pd (1 + x) / UI) > 0, so early means that the ring leads, and a
later detector instant (a higher pdtrim) reads early more often. The lock bench agrees with the
model: early averages 0.80 with the ring 1.05% fast and 0.16 with it 1.05% slow
(clock-phase-det-timing.md). Both loops therefore ran away. On the tt test file, LOCK took pdtrim to
its rail (15), RUN walked the ring to the lock edge (1.2% off, mean phase error 0.13 UI), and the
checker counted 7693 errors in 100 us of RUN.

We turned both signs: early now steps pdtrim down in LOCK and the ring code down in RUN. The smoke
bench's phase detector (`tests/cases/rx_logic_tb.sv`) follows the model's sign as well. Note that
the port table in clock-phase-det-trim.md words early as high when the sample comes before the
stage 0 crossing, which reads as the opposite sign and wants checking against the block. A later
run of the block testbench with probes showed the block's early high when the pulse centre comes
before the stage 0 crossing, the sign that fll and the model now use (clock-phase-det-trim.md,
Sign of early).

## FREQ accuracy

FREQ kept the first code whose window read 1024 +- 1. The count has one count of quantization, so
that window passes a ring up to 0.2% off. On the tt test file (0.15% a code, in its first version
with 625 MHz at code 250) FREQ stopped 0.15% off,
which RUN keeps because pdtrim is balanced at the FREQ code, and the locked phase stood 0.026 UI from
the zero-offset phase (limit 0.02). With a second window alone, the ss_hot test file still stopped
0.109% off.

A code whose window reads within one count is now measured for a second window. A pair within two
counts of 2048 is kept if exact, and otherwise the neighbour on the side of its error is measured
too and the better of the two is kept. The free-running error after bring-up is now 0.026, 0.071,
0.030 and 0.024% on the tt, ss_hot, ss_cold and ff_cold test files, and FREQ ends 131, 271, 260
and 359 us after reset.

## LOCK at the reset phase code

LOCK needs the checker locked, and it runs before PHASE at the reset phase code (sel 0, fine 0).
With the slow test files (pulse path 580 to 600 ps, clock path 220 to 230 ps) that code samples on
the data edge, the checker never locks, and LOCK timed out (fail code 4 after 1143 us at ss_hot and
1134 us at ss_cold). A first LOCK now moves sel by 2 (half a UI) at every window end without checker
lock. The hop is cleared when LOCK ends, and a return from RUN keeps its trained code.
Since then LOCK no longer needs the checker and the hop is gone (logic-review-fixes.md, LR-1).

## Training with the range bit

thr_adapt reads the upper slicer through the lsb, t_hi = not lsb, which holds only while the lower
slicer decides the +1 symbols as ones. A lower DAC at code 0 with its range bit set sits 40 steps
above zero (98 mV at tt), above the +1 level. The upper slicer's walk to the +1 median then read
ones for ever and stopped at its rail: TRAIN_FAIL on the tt test file for outer levels of 250, 300
and 340 mV with the range bits set. TRAIN now walks each bank's lower slicer first, then the middle
and the upper one. The lower slicer's own walks read t_lo = lsb, which needs the upper threshold
above the -1 level, and an upper DAC at code 0 sits at or above zero with or without its range bit.
