# Threshold bench

## Design

The thresh bench (`benches/thresh.py`) measures how far each slicer's threshold sits from its level
midpoint once thr_adapt has trained it, offset included. It runs three slicers with their th_dacs,
the bias block, and rx_term and the CTLE at rest for cm_ref. Every device carries the kit's own
mismatch (`MC_MM_SWITCH=1`, sigma = A / sqrt(W L m) with the `sw_mm_*` figures of
`models_global.spice`, for example 5.456 mV um for nfet_01v8_lvt), drawn from `SIGNOFF_SEED`
through `.option seed`. Every deck of one die has the same instances in the same order, so each
run of a sample sees the same die.

Each slicer input is driven from a source of its own through 1 kohm a side (about the CTLE's
output resistance) with 30 fF of wire and 60 fF for the other bank and ct_comp, at the CTLE's
output common mode. The slicers are clocked at 625 MHz. The outer level at the slicers is 200 mV
(the eye bench's tt median on the package channel), so the targets are +-133.33 mV and 0. Every
DAC stays at range 0: the range 1 window starts near 100 mV, and the walk of an outer slicer to
the inner level (66.7 mV) would cross the range offset's sign change at code 0.

A sample takes these steps:

1. The block run, one deck of a die without mismatch. Its first operating point gives the CTLE
   output common mode, at which the slicer inputs are then set. Nine more give the DAC outputs
   with every code bit low and with each bit set alone. The DAC output is linear in its bits, so
   these nine points give every code, and the preset codes are those nearest the targets (53, 0,
   -53 at tt).
2. The mismatched die at the presets: the same nine operating points, then a coarse ramp of
   +-90 mV in 5 mV steps around each target.
3. A second code for each slicer, the one that the coarse point puts on its target, read by a
   fine ramp (+-5 mV, 0.25 mV a clock). The run ends with a one-LSB code step down (the middle
   DAC takes its major carry, 0 to -1), which gives each DAC's settling time to 10%. The two points
   give each slicer's gain from DAC output to threshold.
4. The walk: thr_adapt in TRAIN, in d_cosim under Icarus, wrapped by `benches/thresh/thresh_top.sv`.
   Each slicer is a comparator on its measured threshold, which follows the code through its
   DAC's own bit weights and gain and settles with a first-order lag of the measured time. The
   four PAM4 levels are fixed sources, PRBS7 picks the level of each bank symbol, and the words
   reach thr_adapt six word clocks after their decisions. The registers are at their defaults
   (12 settle and 4 observe words, walk limit 512). TRAIN walks the bank's lower slicer first,
   then the middle and the upper one (slicers 2, 1 and 0), and the run stops when thr_adapt moves
   on to the odd bank (slicer 5).
5. The mismatched die at the trained codes: a fine ramp (+-3 mV around the walk's own prediction)
   gives each threshold, and the error is its distance from the target.

A ramp holds its first value for 16 clocks, so that the DAC outputs carry a run's kickback, then
rises a step a clock. The threshold is the middle of the last input read low and the first read
high after it. A ramp that never flips is moved by 1.8 half-widths to the side where it missed, at
most twice, and then a coarse ramp finds the flip. The bench prints the worst error of the three
slicers and the CPU minutes of its runs; the rest goes to `thresh.txt` in the run folder.

| figure | meaning |
|---|---|
| worst_mv | largest distance of a trained threshold from its level midpoint, at the slicer input |
| cpu_min | CPU minutes of the bench's ngspice and Icarus runs |

## Why the walk runs on the measured die

The first plan ran thr_adapt against the transistor slicers and DACs for the whole walk. That does
not fit in 3 CPU minutes. Three slicers and their DACs simulate at 0.48 CPU s a simulated ns
(400 ns in 193 s at tt, 20 ps maximum step, KLU, scratch deck). At a 100 ps maximum step 100 ns
took 40 s with the DACs and 9 s with ideal threshold sources, so the DACs take three quarters of
it. thr_adapt does not walk a residue: each slicer walks to the median of the level above, then
to the median of the level below, about 26 and 52 codes at this level spacing, and a step takes
about 19 word clocks. The walks of one bank took 3,700 to 5,100 word clocks (47 to 65 us) in the
runs below, which is 6 to 9 CPU hours at transistor level.

The bench therefore takes every analog quantity that the walk depends on from transistor runs of
the same die (thresholds at two codes, the DAC bit weights, the DAC settling) and measures the
result at transistor level. The walk's prediction of the trained thresholds is logged beside the
measurement; it lies within 0.61 mV of it in every run below, against a 2.5 mV code step.

Two simplifications are not covered by the walk and are checked only through the final ramps:

- The thresholds are sampled once a word clock. thr_adapt discards the words of a step until its
  DAC has settled, so an observed word sees a settled DAC.
- There is no noise in any run (ngspice transient), so a walk turns at the same code every time.

## Results

Schematic, `benches/thresh.py --corner tt --seed N` at commit 0badd3d (environment of
`benches/blocks/ring_corners.py`, run folders `build/thresh/tt_seedN`), two runs at a time.
Errors are the trained threshold less its target, at the slicer input. Offsets are each slicer's
threshold less its DAC output at the second code. "Walk model off" is the largest distance of the
walk's predicted threshold from the measured one.

| seed | worst_mv | hi (mV) | mid (mV) | lo (mV) | offsets hi / mid / lo (mV) | walk model off (mV) | missed ramps | walk (word clocks) | cpu_min |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.96 | -0.15 | +0.65 | +1.96 | +29.2 / +18.6 / -18.0 | 0.61 | 0 | 3872 | 2.77 |
| 2 | 0.58 | +0.18 | +0.27 | -0.58 | -4.5 / -27.6 / -0.3 | 0.11 | 0 | 4556 | 2.71 |
| 3 | 1.81 | +0.09 | +1.81 | -0.13 | +55.1 / +20.0 / -38.6 | 0.11 | 0 | 3998 | 2.45 |
| 4 | 1.70 | +1.70 | -0.66 | -0.56 | +9.1 / -8.1 / +1.6 | 0.14 | 0 | 4610 | 2.51 |
| 5 | 0.50 | +0.32 | +0.50 | -0.26 | +30.9 / -15.0 / -15.8 | 0.14 | 0 | 4448 | 2.18 |
| 6 | 0.77 | +0.31 | -0.77 | +0.72 | +32.0 / +37.4 / -3.0 | 0.36 | 0 | 4106 | 2.29 |
| 7 | 1.77 | +1.77 | -1.10 | +1.14 | +15.4 / +17.1 / -57.7 | 0.18 | 2 | 3980 | 3.12 |
| 8 | 1.77 | +0.52 | +1.77 | +0.45 | -22.8 / +37.1 / -2.1 | 0.35 | 0 | 4322 | 2.36 |
| 9 | 1.74 | +0.58 | -0.53 | +1.74 | +22.3 / +16.9 / -20.2 | 0.33 | 0 | 3854 | 2.26 |
| 10 | 3.14 | -1.34 | +3.14 | +1.18 | +0.5 / +11.4 / -14.0 | 0.61 | 0 | 4412 | 2.05 |
| 11 | 1.68 | +0.25 | +0.19 | +1.68 | -41.5 / +13.8 / +7.7 | 0.40 | 0 | 4952 | 2.45 |
| 12 | 1.63 | -0.69 | -1.63 | -0.56 | +39.1 / -19.6 / -7.0 | 0.43 | 0 | 4196 | 1.83 |
| 13 | 1.81 | +1.50 | +1.81 | -0.10 | -10.1 / +4.4 / -30.0 | 0.11 | 0 | 4772 | 2.48 |
| 14 | 0.66 | +0.66 | +0.58 | -0.36 | +7.2 / -6.4 / -7.9 | 0.35 | 0 | 4754 | 2.28 |
| 15 | 1.38 | +1.24 | +0.28 | +1.38 | -12.6 / -12.7 / -12.1 | 0.36 | 0 | 4970 | 2.42 |
| 16 | 0.82 | -0.82 | +0.64 | +0.24 | -0.2 / +19.5 / -31.6 | 0.60 | 0 | 4286 | 2.44 |
| 17 | 0.52 | -0.28 | -0.15 | +0.52 | -42.0 / -15.2 / +33.1 | 0.60 | 2 | 5042 | 2.59 |
| 18 | 1.07 | -0.07 | +1.07 | +0.22 | +1.6 / +14.7 / +0.4 | 0.40 | 0 | 4124 | 2.55 |
| 20 | 2.79 | +2.79 | +1.29 | +0.35 | +43.1 / +26.6 / -21.4 | 0.15 | 0 | 3710 | 2.26 |
| 22 | 0.70 | +0.27 | -0.10 | +0.70 | +20.8 / +29.5 / -6.0 | 0.40 | 0 | 4520 | 2.05 |
| 24 | 0.86 | -0.86 | +0.41 | -0.53 | +10.8 / -3.7 / -26.4 | 0.14 | 0 | 4682 | 1.85 |
| 29 | 0.92 | -0.83 | +0.92 | -0.33 | +26.7 / +14.3 / -17.6 | 0.11 | 0 | 4196 | 1.97 |
| 30 | 1.41 | +0.34 | -0.44 | +1.41 | -38.0 / -7.4 / +19.0 | 0.35 | 1 | 4790 | 2.57 |

The 23 seeds read 0.50 to 3.14 mV (median 1.41 mV) against the 12 mV limit, in 1.83 to 3.12 CPU
minutes (median 2.42). Seeds 19, 21, 23 and 25 to 28 were not run at this commit.

All 30 seeds ran at the previous commit (a1b8e1d), which read the ramp inputs at the clock edge and
took the last flip of a ramp. Seeds 1 to 9, 11 and 13 to 28 read 0.33 to 2.59 mV (median
1.17 mV) in 2.19 to 3.76 CPU minutes, and seed 29 was not run. Seeds 10, 12 and 30 failed in the
ramp measurement:

- The slicer's kick reaches its input at the clock edge, so the inputs read there did not rise at
  every clock (a step of -0.04 mV where the source gives 0.23 mV, seed 12). They are now read 60 ps
  before the edge.
- A stray decision at a ramp's start or end (seeds 10 and 30) was taken as the flip or rejected.
  The threshold now comes from the step that fits the decisions best.

Seeds that ran at both commits moved by up to 2.7 mV (one code step, seed 1 lo), because the
inputs read clear of the kick shift each measured threshold by a few tenths of a mV and with them
the walk's codes.

Two runs needed more than 3 CPU minutes at a1b8e1d (3.73 and 3.76), each for a fine ramp that
missed and the coarse ramp behind it. A run without a miss takes about 2.5 CPU minutes: about 40 s
for the coarse ramp with the operating points, 45 s for the second point, 35 s at the trained
codes, 10 s for the block run and 10 s for the walk.

## Observations

- The kit's mismatch gives large slicer offsets, up to 57.7 mV with a spread of 23 mV over the 69
  slicers above. Every one was trained out within the DAC's span at range 0.
- The gain from DAC output to threshold reads 0.89 to 1.32 with these input loads. The block note
  gives 1.03 with the CTLE driving the slicer. The gain rests on the coarse point (+-2.5 mV) and
  is only used by the walk's model.
- The DAC settles to 10% of a one-LSB step in 12 to 25 ns at tt (read at the clock edges, so in
  steps of 1.6 ns), the middle DAC's major carry being the slowest. The settle wait of 12 words
  (154 ns) covers it and the six words of latency.
- Near its threshold a slicer sometimes reads the other way for a clock or two, 1 to 2 mV from the
  flip (seed 12, lo, and stray decisions at the start of several ramps). The ramps fit one step to
  the decisions and count the others; more than three fail the run.

## Lower slicer first, and the cost of a sample

thr_adapt's TRAIN now walks each bank's lower slicer first. In `rtl/thr_adapt.sv` (last changed in
1ffa7eb, rtl/ at d6b10e4) TRAIN starts at slicer 2 and steps down to 1 and 0, then on to 5. The
wrapper presets slicer 0 to the hi code, 1 to mid and 2 to lo, and stops when thr_adapt reaches
slicer 5, so it follows that order: lo, then mid, then hi. Every walk below finished without a
fault.

The two mismatch-free runs (the common-mode operating point and the block run) now share one deck.
Its first operating point gives the common mode, the slicer inputs are moved there, and the nine
DAC points follow. They cannot share the die's deck, because the mismatch switch is global to a
deck and each die deck must hold the same instances in the same order to draw the same die. The
deck costs 6 to 8 CPU s, against about 10 s for the block run alone before, plus the common-mode
deck.

Schematic, `benches/thresh.py --corner tt --seed N` with the bench as committed with this section
and th_dac of f092b9e (environment of `benches/blocks/ring_corners.py`, run folders
`build/thresh/tt_seedN`), two runs at a time on a shared machine with a load of 10 to 11 on 8 cores:

| seed | worst_mv | hi (mV) | mid (mV) | lo (mV) | offsets hi / mid / lo (mV) | walk model off (mV) | missed ramps | walk (word clocks) | cpu_min |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 2.15 | +2.15 | +1.34 | +1.10 | +23.6 / -23.0 / -17.1 | 0.14 | 0 | 4358 | 3.01 |
| 2 | 1.44 | +1.44 | +0.14 | +0.32 | +16.2 / +1.3 / -21.1 | 0.35 | 0 | 4430 | 2.64 |
| 3 | 1.86 | +0.75 | +1.42 | +1.86 | +46.9 / +35.4 / -26.8 | 0.15 | 0 | 3728 | 3.53 |
| 4 | 1.29 | +0.62 | +0.72 | +1.29 | -6.0 / -43.5 / -14.4 | 0.11 | 1 | 5186 | 4.69 |
| 5 | 1.83 | +0.38 | +1.83 | +0.34 | -15.4 / -12.3 / +23.8 | 0.11 | 0 | 4412 | 2.51 |
| 6 | 1.27 | -0.30 | +0.26 | +1.27 | -25.4 / +4.9 / -24.1 | 0.15 | 0 | 4916 | 2.66 |

The six seeds read 1.27 to 2.15 mV against the 12 mV limit, in 2.51 to 4.69 CPU minutes a sample
(median 2.83). The runs of a sample without a miss took 6 to 8 s for the block run, 42 to 64 s for
the coarse ramp with the die's operating points, 52 to 94 s for the second point, 10 to 13 s for
the walk and 32 to 45 s at the trained codes. A missed fine ramp adds a whole second-point run
(68 s for seed 4). The second point's run has the same length in every seed and took 52 to 94 s,
so the machine's load moves these figures too, and CI loads all eight cores.

We tried a 40 ps maximum step in place of 20 ps on seeds 1 and 2 (scratch copy of the bench). It
saved 8 to 16 s on the coarse run and nothing on the second point, moved seed 2's lo threshold at
its second code by 1.5 mV (-132.83 to -134.33 mV) and its trained error by 1.25 mV, and gave
seed 1 a missed ramp and other codes (3.55 CPU minutes). The 20 ps step stays.

No cut that leaves the measurement as it is brings a sample under 2.5 CPU minutes: the three die
runs alone take 134 to 192 s without a miss. The bench is therefore not entered in
`signoff/crux_ring.toml`, and threshold_error stays pending.
