# Model bench: block runs, parameter files and margin

`benches/model.py` measures the model's parameters at its corner with short block runs on the
netlist it is given, writes them to `corner.txt` in its run folder, and runs the model on them.
`make params` runs it on the schematics at tt, ss_hot, ss_cold and ff_cold and writes
`model/params/CORNER.txt`. The lane can call the same runs:

```python
from model_blocks.runs import measure_corner, write_corner_file
parameters, front = measure_corner(env, cells, log, pool)   # env = sim.corner(), cells = ".include NETLIST"
write_corner_file(path, parameters, ["title line"])
```

`pool` is an executor of at most two workers, and `front` holds one pattern period of the pad wave
and its symbols, which `model_blocks.margin.model_figures(path, front, ui, log)` drives the model
with.

## Block runs

Every run is on the corner's header and netlist, with the bias block fed 50 uA and the lane's wire
and slicer loads. The ring runs use the clock-path deck and solver of the lane (clock_path.deck,
sparse solver, 20 ps maximum step).

| run | deck | keys |
|---|---|---|
| ctle_ac | rx_term and ctle with ct_comp and six slicer inputs as load, .ac from the pads | ctle_* (least squares on the magnitude, 20 MHz to 2.5 GHz) |
| front | bench driver, package channel, rx_term, ctle and loads, 12 + 127 PRBS7 symbols | eye_*, crossing_edge_ui, the pad wave for the model |
| thresholds | four slicers with their th_dacs behind the CTLE at rest, codes -80, 0, 80 (range 0) and 40 (range 1), each input ramped through its threshold | slicer offsets, dac_* |
| ring_0, ring_160, ring_320 | clock path, injection off, data 3% slow, 16 ns | place the reference code; code 0 gives ring_stop_code |
| ring_ref_CODE | the same at the reference code, 40 ns, with 60 fF of bank load on clk_e and clk_o; fine 0 and pdtrim 0, then fine 7 and pdtrim 15 from 24 ns | ring_ref_*, clock_delay_ps, fine_step_ps, pd_* |
| kick_CODE | clock path at inj 12, pw 3, the data holding still between eight single transitions 8.125 UI apart | lock ranges, pulse_delay_ps |

Notes on the method:

- A ring code that changes within a run upsets the ring's bias node for tens of ns, so each ring
  code gets a run of its own. The data edges move a frequency reading by up to 0.2% from one
  window to the next, so the reference code is read over the lane's own window (22 to 40 ns).
  The slope is the derivative of a parabola through the four codes read.
- The single pulses give the ring's phase shift against its phase at the CTLE crossing. The fit
  shift = p - s sin(2 pi (phase + delay)) gives s, p and pulse_delay_ps, and the ranges follow from
  the README's s and p: R_above = 100 rho (s + p), R_below = 100 rho (s - p).
- phase_det's instant is taken from its sampling clock (the median over each window's pulses),
  moved 0.25 UI earlier, because its samplers read stage 3, which crosses 0.75 UI after stage 0.
  As a check, the model's rule is compared with the decisions read in the same run (just after the
  next sampling clock), and the share that agrees is logged. The windows hold 8 to 11 pulses
  each, so the trim step rests on two medians of that size.
- All six slicers are the same cell on the schematic, so they share one offset, the threshold at
  code 0.
- crossing_edge_ui is fitted to the CTLE output's middle crossings against a/(a - b), not read as
  a 0-100% edge. The crossings are bunched more tightly than a linear edge would bunch them.

## Parameters

Schematic, `make params` at this commit (`python3 benches/model.py --corner CORNER --params
model/params/CORNER.txt`).

| key | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ctle_dc_gain_db | -0.4528 | -0.1418 | 0.3596 | -0.6805 |
| ctle_zero_hz | 580 MHz | 440 MHz | 482 MHz | 787 MHz |
| ctle_pole1_hz | 915 MHz | 773 MHz | 799 MHz | 1090 MHz |
| ctle_pole2_hz | 6837 MHz | 4177 MHz | 6507 MHz | 11815 MHz |
| slicer_offset_even_middle_mv | -0.2186 | -0.2195 | -0.1992 | -0.2173 |
| dac_step_mv | 2.496 | 2.390 | 2.376 | 2.596 |
| dac_range_offset_lsb | 41.668 | 41.703 | 41.518 | 41.462 |
| dac_ratio | 1.105 | 1.076 | 1.090 | 1.131 |
| dac_ratio_range | 1.106 | 1.077 | 1.091 | 1.138 |
| ring_offset_pct | -0.04431 | -0.01887 | 0.03475 | 0.02859 |
| lock_range_above_pct | 1.409 | 1.671 | 1.659 | 1.165 |
| lock_range_below_pct | 1.622 | 1.978 | 2.033 | 1.503 |
| crossing_edge_ui | 0.207 | 0.2101 | 0.2023 | 0.2165 |
| pulse_delay_ps | 446.2 | 582.4 | 561.2 | 368.4 |
| clock_delay_ps | 1031.0 | 1296.9 | 1350.1 | 813.3 |
| pd_offset_ps | 361.7 | 401.0 | 455.3 | 339.5 |
| pd_trim_step_ps | 9.500 | 8.397 | 10.479 | 9.251 |
| fine_step_ps | 37.791 | 36.750 | 52.202 | 32.035 |
| ring_ref_code | 179.0 | 229.0 | 299.0 | 139.0 |
| ring_ref_mhz | 625.6 | 624.9 | 627.3 | 623.3 |
| ring_slope_pct_per_code | 0.1333 | 0.1084 | 0.1082 | 0.1502 |
| ring_stop_code | 0 | 0 | 0 | 0 |
| eye_outer_mv | 199.2 | 239.9 | 245.0 | 170.8 |
| eye_inner_mv | 65.972 | 78.769 | 79.452 | 55.980 |
| eye_isi_mv | 0.2012 | 4.303 | 2.599 | 1.224 |
| eye_width_ui | 0.845 | 0.765 | 0.765 | 0.805 |

The six slicer offsets are equal (one cell), so one row stands for them.

## Figures

The model runs the pad wave of the front run, repeated twelve pattern periods, through the fitted
CTLE and the clock, and samples the last six. Thresholds are trained as TRAIN trains them (the mean
of the medians of the two levels, through each slicer's DAC). margin_ui is twice the distance from
the recovered sampling instants to the nearer 1e-12 edge of the worst eye, with 0.02 UI rms random
jitter and 2 mV rms noise (measure/budget.py, an estimate). PHASE is imitated on the model: the
middle slicers at +-8 LSB, the 56 codes in the sweep order of phase_search, and the middle of the
widest error-free run. The phase errors are from the centre of the 1e-12 opening of all three eyes,
late positive.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| margin_ui | 0.492 | 0.480 | 0.472 | 0.538 |
| phase_err_default_ui (sel 0, fine 0) | +0.364 | -0.131 | -0.094 | -0.006 |
| PHASE's choice (sel, fine) | 2, 2 | 4, 2 | 3, 6 | 3, 6 |
| phase_err_phase_ui | -0.038 | -0.039 | +0.047 | -0.013 |
| dac_excursion_pct (upper code over 127) | 37.8 | 50.4 | 48.8 | 29.9 |
| worst eye at the CTLE output, front run (mV) | 131.6 | 148.9 | 153.8 | 110.5 |
| cpu_min (ngspice, all block runs) | 4.97 | 5.38 | 4.46 | 6.05 |

The CPU figures were measured while the machine carried a load of 4.5 to 5 from other work, and
the same runs took 3.8 minutes at tt on a quieter machine. ff_cold came out at 6.05 minutes, just
over the bench's 6. doc/plots/bathtub_tt.png is the tt bathtub at PHASE's choice, made by
`make bathtub-plot` (benches/plot_bathtub.py) from model/params/tt.txt and a front run at tt.

## Planted circuit fault

`tests/faults/ctle_rs_segment_length.patch` draws the first segment of the CTLE's degeneration
resistor (xrs1) ten times too long, l=9.6 for l=0.96. Rs then grows well above its 1.75 kohm, so
the DC gain falls by about 5 dB while the gain above the zero stays. The .ac fit at tt reads
-5.25 dB, a zero at 305 MHz and a first pole at 873 MHz (-0.45 dB, 580 and 915 MHz without the
fault). The CTLE over-equalizes and the model's eyes close in time.

We ran `python3 benches/model.py --corner CORNER` on the schematics at 4e24a29 with and without
the patch. That commit leaves handoff_ps out of the corner file's keys and the model then stops
on the missing key, so these runs had it added to the CLOCK section of `write_corner_file`'s keys
(not committed). The CPU is ngspice's, over all block runs, on a machine carrying other work.

| corner | margin_ui without | margin_ui with the fault | cpu_min without | cpu_min with |
|---|---|---|---|---|
| tt | 0.453 | -0.041 | 5.28 | 3.75 |
| ss_hot | 0.439 | 0.011 | 3.93 | 4.78 |
| ff_cold | 0.526 | 0.181 | 4.96 | 4.99 |
| ss_cold | 0.400 | stops in ring_0 | 5.00 | not printed |

The bench completes and prints its figures at tt, ss_hot and ff_cold. At tt and ss_hot the row's
0.15 UI fails. At ff_cold the fault leaves 0.181 UI, which passes the row. At ss_cold the bench
stops with a BenchError in the free-running run at ring code 0 (periods from 2038 to 2566 ps, not
a steady oscillation), a run that reads 407 MHz without the fault. The row fails there too, but
through the error and not through the figure.

A degeneration capacitor ten times too large (xcs w=60 for w=6) was tried first at tt. Its fit
gave a zero at 122 MHz and a first pole at 556 MHz, and the bench stopped because no phase code
gave an error-free middle eye on the model. That fault fails the row without moving the figure.

## Open points

- dac_ratio reads above the th_dac row's 1.1 at tt and ff_cold in this deck, where the slicer inputs
  ramp about the CTLE's output common mode at rest through 1 kohm and four slicers share one clock.
  The th_dac bench drives the slicer from the CTLE itself. The two have not been compared at one
  commit yet, so this is not yet a finding on the DAC.
- The single-pulse strength depends on how long the ring recovers between pulses. At tt, pulses
  10.125 UI apart gave s = 0.026 UI and p = -0.005 UI (1.08% above, 1.56% below), and 8.125 UI
  apart, as committed, s = 0.030 UI and p = -0.002 UI (1.41% and 1.62%). The lock bench's CI run
  of 4e6f749 read 1.08% and 2.27% at tt on an older ring (clock-lock-bench-range.md). The
  strength is therefore known to about 15%, and the lock bench remains the judge of the range.
- PHASE on the model leaves up to 0.047 UI of phase error, above the 0.03 UI in the budget
  (DR-3). The fine step reads 32 to 52 ps (0.04 to 0.065 UI), so the six fine steps of a sel code
  span 0.24 to 0.39 UI against its 0.25 UI. At ss_cold the sweep steps back by 0.14 UI at each sel
  change, and the middle of the error-free run in code order is not its middle in time.
- The clock delay moves by about 0.13 UI when the banks' 60 fF is put on clk_e and clk_o (tt,
  926 ps without, 1031 ps with), so the clocks' real load matters to the phase figures.

## Two failures of the first CI-bound runs
- The hand-off key (handoff_ps) was measured but left out of the corner-file writer's key list, so
  every model and lane run stopped reading its own corner file ("no handoff_ps"). The writer's test
  (tests/test_model_bench.py) fails on that and was not run before the lanes started; the key is in
  the list now and the corner files were written again.
- Under `signoff sim ... model --corner ss_cold` the ring at code 0 was still starting in the 8 to
  16 ns window (periods 1701 to 2535 ps, "not a steady oscillation"), where the same run by hand had
  read 407 MHz. The search now starts at code 64, which runs steadily at every corner; ring_stop_code
  is 64, the lowest code shown to run, and the four corner files were written again (margin 0.388 UI
  at ss_cold under signoff afterwards).
