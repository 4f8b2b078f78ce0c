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

PARAMETER_TABLE

## Figures

The model runs the pad wave of the front run, repeated twelve pattern periods, through the fitted
CTLE and the clock, and samples the last six. Thresholds are trained as TRAIN trains them (the mean
of the medians of the two levels, through each slicer's DAC). margin_ui is twice the distance from
the recovered sampling instants to the nearer 1e-12 edge of the worst eye, with 0.02 UI rms random
jitter and 2 mV rms noise (measure/budget.py, an estimate). PHASE is imitated on the model: the
middle slicers at +-8 LSB, the 56 codes in the sweep order of phase_search, and the middle of the
widest error-free run. The phase errors are from the centre of the 1e-12 opening of all three eyes,
late positive.

FIGURE_TABLE

## Open points

- dac_ratio reads above the th_dac row's 1.1 at tt and ff_cold in this deck, where the slicer inputs
  ramp about the CTLE's output common mode at rest through 1 kohm and four slicers share one clock.
  The th_dac bench drives the slicer from the CTLE itself. The two have not been compared at one
  commit yet, so this is not yet a finding on the DAC.
- The single-pulse ranges are wider than the lock bench's. At tt they give 1.08% above and 1.56%
  below, where the lock bench's CI run of 4e6f749 read 1.08% and 2.27% on an older ring
  (clock-lock-bench-range.md), and at ss_cold s is half as large again as at tt. A pulse that
  meets a quiet ring may move it further than one among the pattern's pulses, so the lock bench
  remains the judge of the range.
- PHASE on the model leaves up to 0.06 UI of phase error, above the 0.03 UI in the budget (DR-3).
  The fine step reads 33 to 52 ps (0.04 to 0.066 UI), so the six fine steps of a sel code span
  more than its 0.25 UI and the sweep steps back at each sel change, and the middle of the
  error-free run in code order is not its middle in time.
