# The lane on the logic's codes

The lane bench takes every code from the logic trained on the model at its own corner. It makes the
model bench's block runs on `$SIGNOFF_NETLIST` (`measure_corner`), writes the corner file in its run
folder, brings the logic up on that file in Verilator (`benches/logic.py --train`, the logic bench's
own build, at `SIGNOFF_BAUD`) and runs the whole transistor slice with the codes that the logic holds
on entry to RUN:

| code | from the training run |
|---|---|
| ring, pdtrim | FREQ and LOCK |
| sel, fine, edge_e, edge_o, odd_first | PHASE and the phase table |
| eh, em, el, oh, om, ol and the four range bits | TRAIN |
| inj, pw | register reset values (rtl/regs.sv), equal to benches/defaults.py |

The words of the two banks are read at the same clk_sym edge and interleaved in the logic's pair
order (odd_first), as deser12 does, so the lane no longer searches the order or a word lag. The log
still prints the best arrangement beside it for comparison. tests/test_lane_codes.py checks that the
reset values of inj, pw and pdtrim in rtl/regs.sv equal benches/defaults.py.

Where the logic does not reach RUN on the model, the bench falls back on its own search (ring code,
fine table, phase run and threshold ramps) and prints `codes_from_logic = 0`, so that no lane row
fails for want of codes. A training run that ends without a bring-up verdict (a failed build, a crash)
fails the bench. The bench also draws the training run's trace (`training_trace.png` in its folder,
copied to doc/plots by `make lane`).

The final deck is unchanged: 128 settling, 143 counted and 16 flush symbols, 574 bits. Its operating
point is solved with the sparse solver and the transient runs with KLU from it
(notes/lane-solver-settings.md).

## Model against transistors (model_err_pct)

Both eyes are taken by one rule, `measure.eye.clocked_eyes`: the slicer input sampled at the
recovered clock's own instants, each instant taking the symbol whose eye centre is nearest, and the
worst of the three vertical openings. The eye centre is the middle of the widest run of delays whose
worst opening is at least half the best (`measure.eye.eye_centre`), the rule of the model bench.

- Transistors: cp - cn at the rising edges of clk_e and clk_o over the 143 counted symbols.
- Model: one pattern period of the lane's own pad wave (from symbol 128) through the model's CTLE,
  repeated 12 times, sampled at the model clock's instants at the run's sel, fine and pdtrim over the
  last six periods, with the corner file of the same bench run.

model_err_pct is the distance of the model's worst eye from the transistor's in percent of the
transistor's. Where the lane falls back on its own search, the model runs at the lane's codes.

## Run at tt

`make lane` (`signoff sim signoff/crux_ring.toml lane --corner tt --at baud=1.25e9`) on wt_lane,
schematic, on a machine shared with other simulations (load 10 to 13 on 8 cores):

| figure | lane on the logic's codes | lane with its own search (CI run of b3f6cb6) |
|---|---|---|
| codes | ring 181, pdtrim 6, sel 2, fine 1, edges 0 1, even first, thresholds 49 0 -47 and 48 0 -48, range 0 | ring 179, pdtrim 8, sel 2, fine 5, thresholds +-50 |
| errors / symbols | 0 / 144 | 0 / 144 |
| DDJ on clk_e and clk_o (UI) | 0.0534 | 0.0585 |
| settling (UI) | 0.0037 | 0.0076 |
| energy (pJ/bit) | 2.749 | 2.782 |
| eye at the clock edges, transistors / model (mV) | 118.1 / 129.5 | |
| model_err_pct | 9.64 | |
| CPU minutes | 31.1 (7.1 block runs, 0.6 training, 23.4 final deck) | 62.8 |
| final deck, CPU s a simulated bit | 2.45 (KLU) | 4.3 (sparse, in CI) |

The logic's word order (even first, no lag) is also the best arrangement of the banks. The eye plot
is doc/plots/lane_eye_tt.png. doc/plots/training_trace_tt.png was drawn from the same training on
the corner file of this run, repeated after the training run was given 20 us of RUN for its trace
(same codes, checked).

- The two eyes differ in their sampling phase, not in their height: the transistor clocks sit
  0.159 UI before their eye centre and the model's 0.030 UI. Read from the same lane run at one
  common delay, the transistor eye opens 129.8 mV at its centre and 128.2 mV at 0.030 UI before it,
  against the model's 129.5 mV. The model therefore places the sampling instant about 0.13 UI later
  than the transistors at tt, and PHASE trains sel and fine on that instant.
- The block runs took 7.1 CPU minutes here against 5.3 in the earlier round, because of the load.

## Runs at ff_cold and ss_hot

`python3 benches/lane.py --corner C` on wt_lane, schematic, on the same shared machine, one corner
after the other. The figures of the lane with its own search are from the CI run of b3f6cb6 (CPU
from the CI run of 86e8291).

| figure | ff_cold, logic's codes | ff_cold, own search | ss_hot, logic's codes | ss_hot, own search |
|---|---|---|---|---|
| codes | ring 138, pdtrim 6, sel 0, fine 0, edges 0 1, even first, thresholds 39 1 -38 and 38 0 -38 | | ring 228, pdtrim 1, sel 0, fine 4, edges 0 1, even first, thresholds 62 0 -61 and 62 0 -62 | |
| errors / symbols | 0 / 144 | 0 / 144 | 0 / 144 | 0 / 144 |
| DDJ on clk_e and clk_o (UI) | 0.0413 | 0.0548 | 0.0595 | 0.0705 |
| settling (UI) | 0.0079 | | 0.0028 | |
| energy (pJ/bit) | 2.962 | 2.964 | 2.581 | 2.585 |
| eye at the clock edges, transistors / model (mV) | 101.8 / 103.5 | | 137.4 / 144.3 | |
| model_err_pct | 1.74 (no row at ff_cold) | | 5.07 | |
| clocks from their eye centre, transistors / model (UI) | -0.040 / -0.015 | | -0.013 / +0.080 | |
| CPU minutes (block runs, training, final deck) | 29.9 (5.9, 0.6, 23.4) | 68.7 | 28.6 (6.4, 0.6, 21.5) | 60.5 |

The range bits stay 0 at both corners. The logic's word order is again the best arrangement of the
banks. The model's sampling instant differs from the transistors' by 0.13 UI at tt, 0.03 UI at
ff_cold and 0.09 UI at ss_hot, and it is this phase, more than the eye's height, that sets
model_err_pct.

## Other corners

Training on the committed corner files (`benches/logic.py --train model/params/CORNER.txt`) reaches
RUN at ss_hot (694 us) and ff_cold (594 us) and stops at ss_cold in FAIL with code 4 (LOCK time-out,
1229 us), so the lane falls back on its own search at ss_cold until the logic is repaired there. The
fallback has not been run end to end in this round.
