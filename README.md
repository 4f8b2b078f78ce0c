# crux-ring

crux-ring is a 1.25 GBd PAM4 receiver slice (2.5 Gb/s) in SKY130 at 1.8 V for chiplets that talk
across an organic package. Its half-rate clock comes from a four-stage differential ring oscillator
that is injection-locked to the data edges, so the slice has no PLL and no phase interpolator. Every
block is a hand-written SPICE subcircuit on the kit's devices, simulated in ngspice 45.

```
 bench PAM4 driver      channel (RLGC,        rx_term          ctle        +- rx_bank (even): slicer x3, th_dac x3, therm_dec, demux14 -+
 800 mVppd, 50 ohm/side  7 dB @ 625 MHz)   100 ohm, ESD, pad  degenerated +- rx_bank (odd):  slicer x3, th_dac x3, therm_dec, demux14 -+ 16 b @ 156.25 MHz
 + 200 fF TX pad  ------ ladder ---------- inp/inn ----------- outp/outn -+    ^ cm_ref (CTLE output common mode) to the six th_dacs        |
                                                                          +- ct_comp - pulse_gen - v2i -+                                  |
                                                                            (mid threshold)  (pw) (inj) |                                  v
                                    iref - bias - all blocks         ring_osc 4-stage, 625 MHz, I/Q <---+ (iring, iring_pg)     rtl/rx_logic: 1:2, checker,
                                       pulse_gen tap_p -> phase_det (early/late, pdtrim) <- ring phases
                                                             (ring code) - clk_buf (phase_sel, fine) - clk_e, clk_o
                                                             fixed phase - clk_buf clk_fix - clk_div /2 /4 /8, demux retiming
                                                                                     FREQ, OFFSET, LOCK, PHASE, TRAIN, RUN -> codes
```

## Results

All figures are from the schematic (no block is drawn yet), with junction areas on every device and
estimated wire loads on the data path, the dividers and the bias lines; the clock path (ct_comp,
pulse_gen, v2i, ring_osc, phase_det, clk_buf) carries only the few loads it had before
(doc/notes/slice-wire-loads.md). They come from one clean-clone CI run (`bash .ci/run`) of commit
fa9e940 at injection code 12, except the column entries marked *, from `signoff sim
signoff/crux_ring.toml eye --corner ss_hot` at 2f6bd5b, after the eye bench's span reading was
mended (in that CI run the bench stopped at ss_hot on a ramp reading taken during the slicer's
kickback). Every lane ran on the codes that the logic found by training on the C++ model at the
lane's own corner. The lane counts 143 symbols after 128 settling symbols, 574 bits simulated a
run, so its error counts prove no low error rate.

| row (limit) | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|
| PRBS7 symbol errors through the channel (0) | 0 | 0 | 0 | 0 | lane |
| symbols counted after lock (at least 127) | 144 | 144 | 136 | 144 | lane |
| codes from the logic trained on the model (1) or the lane's own search (0) | 1 | 1 | 1 | 1 | lane |
| clock DDJ on clk_e and clk_o, UI peak-to-peak (at most 0.08; the ring code, below the table) | 0.0732 | 0.0695 | 0.0494 | 0.0552 | lane |
| energy per bit, pJ (stretch, at most 4) | 2.926 | 2.712 | 2.560 | 3.140 | lane |
| model eye against the transistor eye, % (at most 20 at tt, ss_hot, ss_cold) | 5.52 | 6.61 | 8.78 | 1.86 | lane (model and schematic) |
| PRBS7 at 1.6 GBd, errors (stretch, tt) | 0 in 144 symbols (DDJ 0.0696 UI, codes from the logic, 27.1 CPU min) | | | | lane at 1.6 GBd |
| worst CTLE eye, package channel, mVppd (at least 50) | 131.75 | 151.95 * | 154.84 | 110.56 | eye |
| worst CTLE eye, conventional trace, mVppd (own row, at least 50) | 110.05 | 155.54 * | 150.10 | 85.15 | eye |
| threshold span less outer level plus 50 mV, mV (own row, at least 0) | 171.27 | 113.45 * | 106.33 | 219.74 | eye |
| lock range, smaller side, % of 625 MHz (at least 1.0; own row at most 1.3) | 1.193 | 1.000 | 1.273 | 1.167 | lock |
| lock range above / below f0, % | 1.402 / 1.193 | 1.000 / 1.050 | 1.273 / 1.566 | 1.316 / 1.167 | lock |
| model's smaller side against the measured one, % (own row, at most 20) | 14.0 | none (side held only at the 1.0% bound) | 57.1 | 15.5 | lock (model and schematic) |
| differential return loss to 625 MHz, dB (at least 12) | 31.5 | 21.0 | 24.4 | 21.1 | rl |
| timing margin at an estimated 1e-12, UI (at least 0.15; model, 0.02 UI rms RJ, 2 mV rms noise) | 0.4509 | 0.4336 | 0.4532 | 0.5503 | model |
| sampling phase error, default codes / after PHASE on the model, UI | 0.4362 / -0.0620 | -0.1120 / -0.0644 | -0.0758 / 0.0540 | 0.0060 / 0.0070 | model |
| logic bench on the committed corner files: failed / cases (0 failed asked) | 0 / 109 | | | | logic |
| CPU minutes of the lane bench (plan 35) | 32.7 | 31.4 | 32.2 | 36.1 | lane |
| CPU minutes of the lock bench (plan 15) | 26.8 | 30.8 | 25.3 | 26.1 | lock |
| CPU minutes of the eye bench, both channels (plan 8) | 9.43 | 9.79 * | 9.85 | 9.64 | eye |
| CPU minutes of the model bench (plan 6) | 8.93 | 7.89 | 8.28 | 8.97 | model |
| CPU minutes of the logic bench (plan 2) | 3.21 | | | | logic |

Each DDJ figure, at 1.25 and at 1.6 GBd, is at the ring code that the logic found on the model in
that run. DDJ rises steeply as the ring's free-running frequency falls below half the symbol rate,
and two ring codes below the code whose free-running frequency is nearest 625 MHz the lane fails
the 0.08 UI row at tt and ss_cold (lane runs on the schematic with the ring code set by hand,
outside CI).

The 1.6 GBd lane trained the logic on the model at 1.6 GBd and ran on its codes: 0 errors in 144
symbols, DDJ 0.0696 UI, 2.569 pJ/bit, model_err_pct 5.67%.

The lane, lock, eye and model benches printed their CPU minutes above (ngspice's, with the benches
sharing the machine). The whole CI run took 74 minutes on 8 cores (18:03 to 19:17 UTC), of which `signoff run` took 4,066 s of wall time and 368 CPU minutes, with no bench timed out and the three faults caught; it ended SIGNOFF FAIL only on the eye bench at ss_hot, mended since (above). The model's figures are estimates from the C++ model with its
parameters from the bench's own block runs at the same corner (schematic). The logic row is the
Verilator bench on the committed corner files (model/params), which come from the schematic before
this round's wire loads (signoff/pending, corner_files).

The eye of the lane at tt is in doc/plots/lane_eye_tt.png and the logic's training on the model at
tt in doc/plots/training_trace_tt.png (both from the lane on the logic's codes outside CI,
doc/notes/lane-logic-codes.md), and the lock trials at tt in doc/plots/lock_trace_tt.png (the CI
run of b3f6cb6, before this round's lock bench). The model's bathtub at tt is in
doc/plots/bathtub_tt.png (`make bathtub-plot`, model, from model/params/tt.txt and a front-end run).
The crossed corners (block testbenches at ss 1.89 V -40 C, ff 1.71 V 125 C and passives against
transistors) are in doc/crossed_corners.md and, for phase_det and ring_osc, doc/crossed_corners_clock.md.

The lane takes its codes from the logic. At its corner it makes the model bench's short block runs
on its own netlist, writes the corner's model parameters, brings the control logic (rtl/,
SystemVerilog, in Verilator) up on the C++ model (model/) at that corner, and runs the whole
transistor slice with every code that the logic holds in RUN: ring, pdtrim, phase_sel, fine, both
demux edge bits, the pair order, the six thresholds and their range bits, with inj and pw at their
register reset values. Where the logic does not reach RUN on the model, the lane finds its own codes
(free-running and locked runs of the clock-path deck, level medians and threshold ramps) and prints
`codes_from_logic = 0`; no corner needed that in the run above. `model_err_pct` compares the model's
eye at its own clock's instants with the transistor eye at clk_e and clk_o in the same run. Rows
that are not met yet, and the parts that are not built yet (the layout, the flow and the IBIS-AMI
release), are in `signoff/pending`.

## Commands

The project needs `signoff`, the sign-off tool installed on this machine. Only `SIGNOFF PASS`, the
last line of `signoff run`, is signed off. Items that are not met yet are listed in
`signoff/pending` with their reasons and best figures.

```
make lane       # the whole transistor lane at typical: prints the counts, writes doc/plots/lane_eye_tt.png
                # and the logic's training trace on the model, doc/plots/training_trace_tt.png
make test       # the tests (pytest), as .ci/run calls them
```

`make lane CORNER=ss_hot` runs another corner. `bash .ci/run` installs what the project uses, runs
the tests, then `signoff run signoff/crux_ring.toml` over every bench and corner, prints the CPU time
and `signoff/pending`. The longer runs are make targets that record their results:
`make crossed-corners` (doc/crossed_corners.md), `make lane-step` (the lane with a 50 mV supply
step), `make ring-sweep` (doc/ring_sweep.md), `make lock-bisect` (doc/lock_range.md), `make params`
(the model's corner files from the block runs, committed in model/params), `make params-sr4`
(trained at ss_cold, run at ss_hot and back) and `make bathtub-plot`. The logic bench runs by hand
with `python3 benches/logic.py`, and the thresh bench with `python3 benches/thresh.py --corner tt
--seed N`.

## Layout of the project

| folder | contents |
|---|---|
| blocks | one subcircuit a block, and rx_slice.sp, which wires them into rx_slice and rx_bank |
| benches | lane, eye, lock, rl, model, logic and thresh benches, the shared clock-path deck, the model's block runs (model_blocks), the Verilator logic bench (logic), fixtures (channels and driver), block testbenches |
| rtl | the control logic in SystemVerilog, one module a file (rx_logic at the top) |
| model | the C++ model (CTLE, thresholds, injection-locked clock, demux rule, slice) with its IBIS-AMI, DPI-C and ctypes fronts, and the corner files from `make params` |
| measure | the measurements (error count and word reading, DDJ, settling, eyes, lock, the model's bathtub and margin) |
| signoff | the configuration, the locked limits and the pending list |
| tests | pytest tests, cases we wrote, and the deliberate test bugs in tests/faults |
| doc | design review, design notes (doc/notes), crossed corners, lock range, plots |

The channels are our own models of package traces and no compliance with a standard is claimed. The
error counts are from short transistor runs and prove no low error rate.
