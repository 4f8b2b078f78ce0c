# PHASE tie-break, LOCK retry and decision-directed tracking

All figures below come from the logic bench (`benches/logic.py`) on the slice model, with the four
committed corner files in `model/params` (schematic block runs). Nothing here ran on transistors or
on an extracted layout.

## Sampling instant of an even clean run

At 89a8dba the bench failed 1 of 97 cases. slicer_offset_fast at ff_cold sampled +0.037 UI from
the eye centre (0.03 asked). The 0.1% fast data moves the locked phase by about 0.012 UI, and PHASE
found a clean run of 16 codes (sel 6 fine 5 round to sel 1 fine 2). The centre of an even run lies
between two codes, and PHASE took the upper one. With a fine step of 0.041 UI at ff_cold the pick
can sit half a step (0.021 UI) from the run's centre, on top of the run's own quantization, and
here the true centre lay near the lower code.

A finer grid is not available, because the fine step is the DAC's own step. The eye does narrow as
the middle slicer moves off zero, so the end code that sits nearer its edge fails first. For an
even run PHASE now tests the two end codes with the middle offset raised by k/4 a level (k + k/4,
k + 2k/4, and so on, up to 15 levels), the last code first. When exactly one end fails, the middle
code on the far side of the centre is kept. When both fail at the same level, or neither fails by
the last level, the upper code is kept as before. Each level costs four dwell passes, so PHASE grows
by up to about 25 us where the eye is wide.

| case | corner | sampling instant before, UI | after, UI |
| --- | --- | --- | --- |
| slicer_offset_fast | ff_cold | +0.037 | -0.005 |
| bring_up | ff_cold | +0.024 | -0.018 |
| bring_up | ss_hot | +0.025 | -0.021 |
| bring_up | tt | -0.016 | -0.016 |
| bring_up | ss_cold | +0.017 | +0.017 |

The largest offset left in the bench is +0.028 UI (slicer_offset_fast at ss_cold, an odd run). Note
that half of ss_cold's fine step is 0.032 UI, so a run whose centre falls midway between two codes
can still read just over 0.03 there. No case does so on the committed files.

## LOCK retry after a return from RUN (LM-1)

Two cases now reach the retry. Both set a LOCK time-out of 16 windows before bring-up and step the
data 0.4% in RUN, which RUN reads as lost frequency, so it returns to FREQ.

- lock_retry: the data comes back to the reference in FREQ, and the ring is pushed 3% off the data
  for the first LOCK only. That LOCK times out, the sequencer goes back to FREQ, the second LOCK
  locks, and RUN follows without PHASE, with 0 errors over 100 us.
- lock_retry_fail: the data stays 0.4% off, which LOCK never counts as locked (1024 +- 2). FREQ and
  LOCK are entered twice each, and the second time-out ends in FAIL with code 4 in STATUS.

Both pass at every corner file. At tt the first LOCK timed out at 869 us and RUN was back at 987 us.

## Decision-directed tracking in RUN (LM-2)

thr_adapt's tracking walk sorted symbols by the checker's expected levels, so it needed a PRBS7
pattern. It now sorts them by the slice's own decisions on the raw word. The walked slicer cannot
sort the level it sits in, so the walk counts the two levels on its side of the threshold that the
other slicers separate: the msb for an outer slicer, the lsb for the middle one. With the four
levels equally likely (PRBS7 gives 32, 32, 32 and 31 of 127), a slicer at the median of the outer
of the two levels reads a quarter of them above it, and at the median of the inner one three
quarters. The walk votes toward that fraction and takes the mean of the two medians as in TRAIN.

Tracking holds while the window is not active. A new CTRL bit 5 (check_en, reset 1) says that a
PRBS7 pattern is checked in RUN, and while it is set tracking also holds with the checker unlocked.
The bench writes CTRL 0x3F for tracking on a checked pattern and 0x1F for tracking on mission data.

The first runs of track_loss failed at ff_cold with 3 errors after relock. The checker dropped its
lock each time a middle slicer reached a level median, because its loss count (32 MSB errors in 16
words) took the symbols that the walk misreads on purpose, and tracking then restarted from the
first slicer without ever reaching the outer ones. The loss count now leaves out the same symbols
as the error count, one word later than before.

| case, every corner file | result |
| --- | --- |
| track_loss: tracking on 100 us, 20 us loss, 200 us after relock | 0 errors in 100 us, codes within 1 LSB of trained |
| track_drift: check_en clear, every slicer offset +20 mV over 400 us | codes within 1 LSB of the drift-corrected code, 0 errors |
| ctrl_live: tracking on, 200 us counted | 0 errors |

In track_drift a round of six slicers takes about 400 to 550 us, so the case waits for seven
changes of the walked slicer after the drift ends (at 1364 to 1733 us). Each code then moves by 6 to
8 LSB, which is the 20 mV drift in LSB.

Note that the walk still sits at a level median, so on live data it misreads about half of one
level in one bank while it runs (about 0.8% of the symbols, notes/logic-review-fixes.md). The
decision-directed loop lets tracking run without a pattern, but it does not make it error-free on
mission data. That still needs a monitor slicer, which is not built.

## Logic fault

tests/faults/fll_run_exit_one_count.patch is entered in signoff/crux_ring.toml against
logic_failures. A copy of bedfac9 with the patch applied failed 4 of 105 cases, drift at every
corner file (RUN returned to FREQ, 24266 to 43573 errors over the drift).

## Bench CPU

The Verilator build takes 0.83 to 0.94 CPU minutes (three builds at -Os, -O1 and -O2). With
Verilator's -Os the bench took 4.21 CPU minutes for 109 cases at e6f46ad (two jobs, on a machine
with a load of about 10 on 8 cores). The cases and the model now compile with -O2, which runs them
about 30% faster at the same build time, and the bench took 2.88 CPU minutes at ba646ab. Two CPU
minutes are not met without dropping cases.
