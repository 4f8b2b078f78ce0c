# crux-ring

crux-ring is a 1.25 GBd PAM4 receiver slice (2.5 Gb/s) in SKY130 at 1.8 V for chiplets that talk
across an organic package. Its half-rate clock comes from a four-stage differential ring oscillator
that is injection-locked to the data edges, so the slice has no PLL and no phase interpolator. Every
block is a hand-written SPICE subcircuit on the kit's devices, simulated in ngspice 45.

```
 bench PAM4 driver      channel (RLGC,        rx_term          ctle        +- slicer x3 (even) - therm_dec - demux14 -+
 800 mVppd, 50 ohm/side  7 dB @ 625 MHz)   100 ohm, ESD, pad  degenerated +- slicer x3 (odd)  - therm_dec - demux14 -+ 16 b @ 156.25 MHz
 + 200 fF TX pad  ------ ladder ---------- inp/inn ----------- outp/outn -+      ^ th_dac x6 (codes)                   |
                                                                          +- ct_comp - pulse_gen - v2i -+               |
                                                                            (mid threshold)   (pw)  (inj)|               v
                                    iref - bias - all blocks          ring_osc 4-stage, 625 MHz, I/Q <---+     (rtl 1:2, not built)
                                                   phase_det (early/late) <- pulse, ring phases
                                                               (ring code) - clk_buf (phase_sel, fine) - clk_e, clk_o
                                                               fixed phase - clk_buf clk_fix - clk_div /2 /4 /8, demux retiming
```

## Results

All figures are from the schematic (no block is drawn yet), from the runs named in the last
column, with junction areas on every device and estimated wire loads. The lane counts 160 symbols
(320 bits) after 200 settling symbols at each corner, 752 bits simulated in all, so its error counts
prove no low error rate.

| row (specification limit) | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|
| PRBS7 symbol errors through the channel (0) | 0 (a) | not finished | not finished | no operating point | lane |
| symbols counted after lock (at least 127) | 160 (a) | | | | lane |
| clock DDJ, UI peak-to-peak (at most 0.08) | 0.056 (a) | | | | lane |
| energy per bit, pJ (stretch, at most 4) | 2.64 (a) | | | | lane |
| worst CTLE eye, mVppd (at least 50) | 131.9 | 154.5 | 159.2 | 110.4 | eye |
| CTLE outer level A, mV (plan 150 to 300) | 199.7 | 240.2 | 244.2 | 171.4 | eye |
| lock range, % of 625 MHz (at least 1.0) | 1.44 | 1.51 | 1.62 | 1.28 | lock |
| differential return loss to 625 MHz, dB (at least 12) | 31.5 | 21.0 | 24.4 | 21.2 | rl |
| PRBS7 at 1.6 GBd, errors (stretch, tt only) | not finished | | | | lane at 1.6 GBd |

(a) The lane figures at tt come from a whole lane run (ring code 2, inj 12, sel 2, fine 0,
thresholds +-63 and 0, 752 bits simulated) made with the blocks as they stood before three later
changes: the ring's phases gained 10 fF of routing load each (doc/notes/lane-ring-load.md), the
ring and injector were revised, and the lane took the lock bench's injection code (inj 15). The lane
of the landed configuration had not finished a run at any corner when this was written, so every
lane row is on the pending list. At ff_cold ngspice finds no operating point for the whole slice.
The eye, lock and rl figures come from the landed configuration (signoff sim of each bench).
doc/plots/lane_eye_tt.png is the CTLE output over the counted window of run (a).

The lane searches its own codes at its corner on its own netlist: the ring code with injection off,
the thresholds from the level medians at the CTLE output and the measured threshold transfer of a
slicer with its DAC, and phase_sel, fine and the demux edge bits from a training run. Rows that are
not met yet, and the parts that are not built yet (the logic, the model, the layout, the flow and
the IBIS-AMI release), are in `signoff/pending`.

## Commands

The project needs `signoff`, the sign-off tool installed on this machine. Only `SIGNOFF PASS`, the
last line of `signoff run`, is signed off. Items that are not met yet are listed in
`signoff/pending` with their reasons and best figures.

```
make lane       # the whole transistor lane at typical: prints the counts, writes doc/plots/lane_eye_tt.png
make test       # the tests (pytest), as .ci/run calls them
```

`make lane CORNER=ss_hot` runs another corner. `bash .ci/run` installs what the project uses, runs
the tests, then `signoff run signoff/crux_ring.toml` over every bench and corner, and prints
`signoff/pending`. `make ring-sweep` and `make lock-bisect` are the long sweeps, which write their results to
`doc/ring_sweep.md` and `doc/lock_range.md`. Neither has been run to the end yet.

## Layout of the project

| folder | contents |
|---|---|
| blocks | one subcircuit a block, and rx_slice.sp, which wires them |
| benches | lane, eye, lock and rl benches; fixtures (channel and driver); stand-ins used to bring the lane up; block testbenches |
| measure | the measurements (error count, word alignment, DDJ, settling, eyes, lock) |
| signoff | the configuration, the locked limits and the pending list |
| tests | pytest tests, cases we wrote, and the deliberate test bugs in tests/faults |
| doc | design review, design notes (doc/notes), plots |

The channel is our own model of a fine-line organic package trace and no compliance with a
standard is claimed. The error counts are from short transistor runs and prove no low error rate.
