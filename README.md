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
estimated wire loads. They come from one clean-clone CI run (`bash .ci/run`) of commit 86e8291 at
injection code 12. The lane counts 143 symbols after 128 settling symbols at each corner, 574 bits
simulated a run, so its error counts prove no low error rate.

| row (specification limit) | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|
| PRBS7 symbol errors through the channel (0) | 0 | 0 | 0 | 0 | lane |
| symbols counted after lock (at least 127) | 144 | 144 | 144 | 144 | lane |
| clock DDJ on clk_e and clk_o, UI peak-to-peak (at most 0.08) | 0.0585 | 0.0705 | 0.0476 | 0.0548 | lane |
| energy per bit, pJ (stretch, at most 4) | 2.782 | 2.585 | 2.432 | 2.964 | lane |
| PRBS7 at 1.6 GBd, errors (stretch, tt) | 0 in 144 symbols (DDJ 0.0812 UI, 53.1 CPU min) | | | | lane at 1.6 GBd |
| worst CTLE eye, package channel, mVppd (at least 50) | 131.73 | 152.61 | 155.24 | 110.29 | eye |
| worst CTLE eye, conventional trace, mVppd (own row, at least 50) | 110.60 | 151.40 | 144.62 | 85.84 | eye |
| threshold span less outer level plus 50 mV, mV (own row, at least 0) | 179.92 | 121.82 | 117.19 | 229.18 | eye |
| lock range, smaller side, % of 625 MHz (at least 1.0; own row at most 1.3) | 1.244 | 1.064 | 1.300 | 1.232 | lock |
| lock range above / below f0, % | 1.244 / 1.383 | 1.064 / 1.577 | 1.300 / 1.550 | 1.232 / 1.315 | lock |
| differential return loss to 625 MHz, dB (at least 12) | 31.5 | 21.0 | 24.4 | 21.1 | rl |
| timing margin at an estimated 1e-12, UI (at least 0.15; model, 0.02 UI rms RJ, 2 mV rms noise) | 0.503 | 0.450 | 0.388 | 0.464 | model |
| sampling phase error, default codes / after PHASE on the model, UI | +0.418 / -0.030 | -0.105 / -0.057 | -0.049 / +0.088 | -0.043 / -0.043 | model |
| upper threshold code against the DAC span, % | 37.8 | 50.4 | 48.8 | 29.9 | model |
| logic bench on the corner files: failed / cases (0 failed asked) | 12 / 25 | | | | logic |
| CPU minutes of the lane bench (plan 45) | 62.7 | 60.5 | 63.1 | 68.7 | lane |
| CPU minutes of the lock bench (plan 15) | 55.0 | 55.1 | 57.5 | 58.3 | lock |
| CPU minutes of the eye bench, both channels (plan 4) | 10.66 | 10.58 | 10.84 | 10.98 | eye |
| CPU minutes of the model bench's block runs (plan 6) | 6.22 | 5.79 | 5.84 | 6.31 | model |

The whole CI run took 113 minutes on 8 cores, of which `signoff run` took 6,652 s of wall time and
634 CPU minutes, with no bench timed out; the plan asks for 75 minutes (signoff/pending). CPU minutes
are ngspice's, with the benches sharing the machine; outside CI the lane took 36.7 to 51.8 CPU
minutes (doc/notes/ci-time.md). The model's figures are estimates from the C++ model with its
parameters from the model bench's block runs at the same corner (schematic). The logic row is the
Verilator bench on the committed corner files (model/params); its failing cases are listed in
signoff/pending.

The eye of the lane at tt is in doc/plots/lane_eye_tt.png (the lane on the logic's codes, outside
CI) and the lock trials at tt in doc/plots/lock_trace_tt.png (the CI run of b3f6cb6, whose lock
figures the run above repeats exactly). The model's bathtub at tt is in
doc/plots/bathtub_tt.png (`make bathtub-plot`, model, from model/params/tt.txt and a front-end run)
and the logic's training on the model at tt in doc/plots/training_trace_tt.png (the lane's corner
file of its tt run, model). The crossed corners (block testbenches at
ss 1.89 V -40 C, ff 1.71 V 125 C and passives against transistors) are in doc/crossed_corners.md
and, for the landed phase_det and ring_osc, doc/crossed_corners_clock.md.

The lane takes its codes from the logic. At its corner it makes the model bench's short block runs
on its own netlist, writes the corner's model parameters, brings the control logic (rtl/,
SystemVerilog, in Verilator) up on the C++ model (model/) at that corner, and runs the whole
transistor slice with every code that the logic holds in RUN: ring, pdtrim, phase_sel, fine, both
demux edge bits, the pair order, the six thresholds and their range bits. Where the logic does not
reach RUN on the model (ss_cold today, a LOCK time-out), the lane still finds its own codes: the
ring code from free-running runs of the shared clock-path deck, sel, fine and the edge bits from one
locked run, and the thresholds from level medians and threshold ramps. It prints
`codes_from_logic = 1` or `0` accordingly. `model_err_pct` compares the model's eye at its own
clock's instants with the transistor eye at clk_e and clk_o in the same run. On the logic's codes
at tt, ss_hot and ff_cold (outside CI, doc/notes/lane-logic-codes.md) the lane counted 0 errors in
144 symbols each, with DDJ 0.0534, 0.0595 and 0.0413 UI, model_err_pct 9.64, 5.07 and 1.74%, in
31.1, 28.6 and 29.9 CPU minutes. Rows that are not met yet, and the parts that
are not built yet (the layout, the flow and the IBIS-AMI release), are in `signoff/pending`.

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
