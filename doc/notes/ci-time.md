# CI time and bench CPU

CI must finish within 90 minutes on 8 cores with no bench timed out, and the lane should cost at most
60 CPU minutes a corner. Three rounds of cuts have been made:

1. No whole-slice training run (codes from the clock-path deck, a fine table and threshold ramps),
   KLU and a 20 ps maximum step on the small decks, and a lighter demux14 (lane-solver-settings.md,
   slice-demux-clk_div.md). The landing run of 4e6f749 took 80 minutes, while the ss_cold lane
   stopped early on a latched ring.
2. KLU from the sparse operating point on the slice deck (under 10%, not taken), the ring search
   from an inner bracket and two threshold ramps instead of three. The CI run of 2ad56db took about
   127 minutes and the landing run of 244282e 112 minutes, both with the ss_cold lane now running.
3. Fewer settling and counted symbols and a ring search in parallel rounds (this note).

The solver trials are in lane-solver-settings.md and the lock bench's own costs in
clock-lock-bench-cpu.md.

## Where the time goes

The clean-clone CI run of 2ad56db took about 127 minutes, and the landing run of 244282e 112
minutes (6,704 s). From the file times of the 2ad56db run, signoff started the four lanes and four
eye benches at once, then the four lock benches as the eyes ended (14 minutes in), and the 1.6 GBd
lane, which signoff runs after the corner benches, only when a lock bench ended (60 minutes in). That
lane then took 63 minutes. The landing run had the lock benches before the eye benches, which moved
the 1.6 GBd lane's start but not the chain: a lock bench (about 45 minutes of wall time), an eye
bench (14 minutes) and the 1.6 GBd lane (about 60 minutes) run one after the other.

| bench | CPU min a corner in CI (2ad56db) | alone |
|---|---|---|
| lane, code finding | 26.6 (tt) | 18.0 (tt, this note's run) |
| lane, final deck, 752 bits | 54.1 (tt, 4.31 s a bit) | about 33 (2.7 to 3.0 s a bit) |
| lock | 54.3 to 59.5 | 35 (clock-ring-supply.md) |
| eye | 12.8 to 13.5 | |

A bench costs 40 to 60% more CPU in CI than alone. On this machine one free-running deck of the
search (free_179 of the tt lane, 40 ns) took 63.5 CPU s alone, 72 to 76 s with eight copies at once
and 78 s with sixteen copies at once (159 s of wall time). Running more ngspice processes than cores
therefore costs only about 7% over running eight, so a limit on concurrent runs would not win back
the difference; the rest comes from the shared cache and memory bandwidth of eight runs at once.

## Cuts

- Lock declared at symbol 128 instead of 200, and 143 symbols counted instead of 160
  (benches/lane.py). In the clock-path runs of the CI run of 2ad56db, the mean ring phase over 16
  crossings was within 0.014 UI of its final mean from symbol 90 at every corner, ff_cold being the
  slowest (0.034 UI at symbol 80). DDJ over 176 symbols starting at symbol 100, 120, 140 or 160 of
  that run's lane decks differed from the figure at 200 by at most 0.004 UI at tt, ss_hot, ss_cold and
  1.6 GBd. The final deck shrinks from 376 to 287 symbols (24%).
- The settling check (mean of the 16 crossings after lock against the last 16, within 0.02 UI) is
  kept, but with 160 counted symbols its two windows covered different pattern positions, and a
  16-crossing mean wanders with the pattern by up to 0.018 UI on a settled ring (2ad56db lane decks,
  windows moved along the run). The first tt run with lock at 128 read 0.0147 UI. With 143 counted
  and 16 flush symbols the windows lie exactly one pattern period apart, the wander drops out, and the
  same 2ad56db decks read 0.002 to 0.008 UI at symbol 128, falling smoothly with the symbol.
- The ring search runs as many codes at once as the bench has workers: the first round spreads them
  over codes 120 to 320, and each later round measures the code interpolated on a parabola through
  the measured codes and its neighbours. The lock bench (three workers) finds its code in two rounds
  of three runs instead of four rounds, and the lane (two workers) in three rounds.

## Runs after the cuts

Lane runs with `python3 benches/lane.py --corner C` (schematic), on a machine shared with a lock run,
a crossed-corner run and four block testbenches:

| run | errors / symbols | DDJ (UI) | settling (UI) | pJ/bit | CPU min (codes, final deck) |
|---|---|---|---|---|---|
| tt, lock at 128, 160 counted | 0 / 160 | 0.0520 | 0.0147 | 2.787 | 45.3 (18.0, 27.3) |
| ff_cold, lock at 128, 160 counted | 0 / 160 | 0.0496 | 0.0110 | 2.963 | 51.8 (21.9, 29.9) |
| the same two decks measured with 143 counted | 0 / 144 and 0 / 144 | 0.0512 and 0.0478 | 0.0076 and 0.0015 | 2.784 and 2.960 | |
| ss_hot, lock at 128, 143 counted, second th_dac | 0 / 144 | 0.0719 | 0.0063 | 2.585 | 36.7 (18.9, 17.8) |
| ss_cold, lock at 128, 143 counted, second th_dac | 0 / 144 | 0.0616 | 0.0030 | 2.443 | 38.4 (19.0, 19.4) |

The final deck ran at 2.70 (tt), 2.96 (ff_cold), 1.86 (ss_hot) and 2.03 (ss_cold) CPU s a simulated bit, the last two with less else on the machine. The lock bench at tt with
the search in rounds of three (`python3 benches/lock.py --corner tt`) found code 180 in 6 runs and
two rounds, read 1.230% above and 1.396% below, and took 38.7 CPU minutes.

## The CI run of b3f6cb6

A clean-clone `bash .ci/run` with an empty HOME, with no other simulation on the machine (only short
verilator, iverilog, yosys and g++ jobs beside it), took 103 minutes
(01:11 to 02:54 UTC; `signoff run` 6,107 s of wall time and 584 CPU minutes) and ended SIGNOFF OPEN.
Times from the start of `signoff run` (file times of its run folders):

| bench | start (min) | end (min) | CPU min a corner |
|---|---|---|---|
| eye, four corners | 0 | 12 | 10.8 to 11.5 |
| lane, four corners | 0 | 81 to 87 | 62.8 to 70.7 |
| lock, four corners | 11 to 13 | 57 to 60 | 54.1 to 57.4 |
| rl, four corners | 57 | 57 | |
| lane at 1.6 GBd | 57 | 102 | 52.7 |

The chain that sets the run's length is an eye bench, a lock bench and then the 1.6 GBd lane, which
signoff starts after every corner bench. The lock benches spent about a quarter of their time in the
ring search (9.5 to 13.5 minutes: eight runs in three rounds at ss_hot and ss_cold, a run taking about 5 minutes of
wall time with twenty ngspice processes on eight cores) and the rest in the three trials. Cutting the
lock bench is therefore what would bring the 1.6 GBd lane forward; the lane benches themselves end
15 to 20 minutes before it.

## CI run of 86e8291 (logic and model benches added)
A clean-clone `bash .ci/run` took 113 minutes: 409 tests in 97 s, then `signoff run` with 6,652 s of
wall time and 634 CPU minutes. The eye benches ended 13 minutes in, the lock benches about 58 and
the corner lanes 79 to 85, and the 1.6 GBd lane, which started when the locks ended, at 106. The
model benches (5.8 to 6.3 CPU minutes each), the logic bench (1.0) and the CTLE fault's four model
reruns (7.1 to 8.4 each, 303 s of wall time at the end) added about 50 CPU minutes to the run of
b3f6cb6. The lane's own search costs about 27 CPU minutes a corner; the lane on the logic's codes
took 31.0 CPU minutes in all at tt (notes/lane-logic-codes.md), so landing it is the next cut.

## Fourth cut: the lane on the logic's codes

The lane now takes its codes from the logic trained on the model (lane-logic-codes.md) and runs its
final deck with KLU from a sparse operating point (lane-solver-settings.md). At tt, outside CI on a
machine with a load of 10 to 13, it took 31.1 CPU minutes: 7.1 in block runs, 0.6 in the Verilator
build and training, and 23.4 in the final deck (2.45 CPU s a bit). Only one lane started under
`make lane`, because `--at baud=1.25e9` holds the stretch row at the corner's own rate.

The bench's `minutes` is wall time (signoff stops a command after minutes times 60 s), and lanes
of 63 to 71 CPU minutes ended 81 to 87 minutes into the CI run of b3f6cb6. A corner on the logic's
codes should take about 50 CPU minutes in CI (1.6 times 31.1) and about 65 of wall time, but ss_cold
still falls back on the lane's own search, about 45 CPU minutes alone (block runs, then the search
and final deck as measured above), so `minutes` is 95 until the logic reaches RUN there. It can then
come down to about 65.

## The cuts of issue 14 and the CI run of fa9e940

The lock bench leaves clk_buf and clk_div out of its trials and loads the ring with clk_buf's input
load measured in its own short run (notes/clock-lock-bench-cpu.md), the lane runs on the logic's
codes with a KLU transient from a saved sparse operating point (notes/lane-logic-codes.md), and the
eye bench's driver sets no breakpoints (notes/eye-bench-cpu.md). The CPU minutes a corner that each
bench printed in the clean-clone run of fa9e940 (`env HOME= CI=true bash .ci/run`, with nothing else
on the machine but light edits) are in the README: the lane 31.4 to 36.1 (plan 35), the lock bench
25.3 to 30.8 (plan 15; 16.3 to 23.2 by hand, of which the pulse-train calibration takes about 5), the
eye bench 9.4 to 9.9 (plan 8), the model bench 7.9 to 9.0 (plan 6) and the logic bench 3.2 (plan 2).
The whole run took 74 minutes (18:03 to 19:17 UTC): 549 tests in 169 s, then `signoff run` with 4,066 s of wall time and 368 CPU minutes (21,936 s user, 165 s system), of which the spec checks took 3,536 s and the three fault reruns 528 s. The corner lanes started first and ended 43 to 47 minutes in; the 1.6 GBd lane started 41 minutes in, when the last corner run had started, and took 27.1 CPU minutes; the faults ran after it. It ended SIGNOFF FAIL on one item only, the eye bench at ss_hot, whose span ramp read 0.8 mV low at the flip during the slicer's kickback; 2f6bd5b reads it where the clock starts to rise (by hand at ss_hot: 9.79 CPU minutes, every eye row met).

Before it, a run of 09230e9 was stopped after 46 minutes, once its lock bench had lost the upper side
of the lock window at ss_hot with the clock path loaded (notes/slice-wire-loads.md). Its lanes on the
logic's codes cost 30.8 to 32.4 CPU minutes (tt, ss_hot, ss_cold), with 1 error in 144 symbols at
ss_hot on that netlist, and its lock benches 23.9 to 31.0.

signoff starts the 1.6 GBd lane only after every corner run has started and reruns the faults after
it, so the chain is a corner lane's start, the last corner run's start, the 1.6 GBd lane and the
fault reruns. The thresh bench stays out of the configuration this round (signoff/pending,
threshold_error): its 30 samples at 2.5 to 4.7 CPU minutes would all have to start before the 1.6 GBd
lane.
