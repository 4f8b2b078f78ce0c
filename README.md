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
                                    iref - bias - all blocks         ring_osc 4-stage, 625 MHz, I/Q <---+ (iring, iring_pg)     (rtl 1:2, not built)
                                       pulse_gen tap_p -> phase_det (early/late, pdtrim) <- ring phases
                                                             (ring code) - clk_buf (phase_sel, fine) - clk_e, clk_o
                                                             fixed phase - clk_buf clk_fix - clk_div /2 /4 /8, demux retiming
```

## Results

All figures are from the schematic (no block is drawn yet), with junction areas on every device and
estimated wire loads. Unless a row says otherwise they come from one clean-clone CI run
(`bash .ci/run`) of commit 4e6f749, at injection code 12. The lane counts 160 symbols (320 bits)
after 200 settling symbols at each corner, 752 bits simulated a run, so its error counts prove no
low error rate.

| row (specification limit) | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|
| PRBS7 symbol errors through the channel (0) | 0 | 0 (b) | no figure (a) | 0 | lane |
| symbols counted after lock (at least 127) | 160 | 160 (b) | no figure (a) | 160 | lane |
| clock DDJ on clk_e and clk_o, UI peak-to-peak (at most 0.08) | 0.059 | 0.0785 (b) | no figure (a) | 0.056 | lane |
| energy per bit, pJ (stretch, at most 4) | 2.78 | 2.56 (b) | | 3.01 | lane |
| PRBS7 at 1.6 GBd, errors in 160 symbols (stretch, tt) | 0 (DDJ 0.080 UI) | | | | lane at 1.6 GBd |
| worst CTLE eye, package channel, mVppd (at least 50) | 131.7 | 152.7 | 155.3 | 110.3 | eye |
| worst CTLE eye, conventional trace, mVppd (own row, at least 50) | 110.6 | 151.4 | 144.6 | 85.8 | eye |
| threshold span less outer level plus 50 mV, mV (own row, at least 0) | 155.9 | 98.5 | 92.2 | 208.2 | eye |
| lock range, smaller side, % of 625 MHz (at least 1.0; own row at most 1.3) | 1.079 | 1.061 | no figure (a) | held at +-1.05 (c) | lock |
| differential return loss to 625 MHz, dB (at least 12) | 31.5 | 21.0 | 24.4 | 21.1 | rl |
| CPU minutes of the lane bench (plan 60) | 68.9 | 45.4 (b) | | 74.9 | lane |
| CPU minutes of the lock bench (plan 15) | 37.1 | 34.8 | | | lock |
| CPU minutes of the eye bench, both channels (plan 4) | 12.2 | 11.7 | 12.4 | 12.5 | eye |

(a) At ss_cold the ring code search of both the lane and the lock bench measured code 340, where
the ring settled in a latched DC state and did not oscillate, so neither bench ran further
(doc/notes/clock-ring-latch-ss-cold.md).
(b) The CI run's ss_hot lane stopped in its threshold ramp on a slow slicer decision; the figures are
from `python3 benches/lane.py --corner ss_hot` at commit 4c1d365, which reads the slicer just before
the next clock edge.
(c) Both sides held at +-1.05% for 150 UI and three pattern periods, but the three locked phases fit
no Adler curve; the bench of 4c1d365 on reports the held bound, 1.05%.

The eye of the lane at tt is in doc/plots/lane_eye_tt.png and the lock trials at tt in
doc/plots/lock_trace_tt.png. The crossed corners (block testbenches at ss 1.89 V -40 C, ff 1.71 V
125 C and passives against transistors) are in doc/crossed_corners.md and
doc/crossed_corners_first_run.md, and were only partly run on the repaired blocks.

That CI run took 80 minutes of wall time in `signoff run` on 8 cores (396 CPU minutes), while other
runs shared the machine. The whole-slice deck of the lane costs 3.6 to 3.9 CPU seconds a simulated
bit on the sparse solver under that load, and 1.7 to 2.0 where KLU's operating point converges.

The lane searches its own codes at its corner on its own netlist: the ring code from free-running
runs of the shared clock-path deck with data edges running, sel, fine and the demux edge bits from
one locked run of that deck, and the thresholds from the level medians at the CTLE output and
measured threshold ramps of a slicer with its DAC. Rows that are not met yet, and the parts that are
not built yet (the logic, the model, the layout, the flow and the IBIS-AMI release), are in
`signoff/pending`.

## Commands

The project needs `signoff`, the sign-off tool installed on this machine. Only `SIGNOFF PASS`, the
last line of `signoff run`, is signed off. Items that are not met yet are listed in
`signoff/pending` with their reasons and best figures.

```
make lane       # the whole transistor lane at typical: prints the counts, writes doc/plots/lane_eye_tt.png
make test       # the tests (pytest), as .ci/run calls them
```

`make lane CORNER=ss_hot` runs another corner. `bash .ci/run` installs what the project uses, runs
the tests, then `signoff run signoff/crux_ring.toml` over every bench and corner, prints the CPU time
and `signoff/pending`. The longer runs are make targets that record their results:
`make crossed-corners` (doc/crossed_corners.md), `make lane-step` (the lane with a 50 mV supply
step), `make ring-sweep` (doc/ring_sweep.md) and `make lock-bisect` (doc/lock_range.md).

## Layout of the project

| folder | contents |
|---|---|
| blocks | one subcircuit a block, and rx_slice.sp, which wires them into rx_slice and rx_bank |
| benches | lane, eye, lock and rl benches, the shared clock-path deck, fixtures (channels and driver), block testbenches |
| measure | the measurements (error count and word reading, DDJ, settling, eyes, lock) |
| signoff | the configuration, the locked limits and the pending list |
| tests | pytest tests, cases we wrote, and the deliberate test bugs in tests/faults |
| doc | design review, design notes (doc/notes), crossed corners, lock range, plots |

The channels are our own models of package traces and no compliance with a standard is claimed. The
error counts are from short transistor runs and prove no low error rate.
