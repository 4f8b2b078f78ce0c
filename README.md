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

RESULTS_TABLE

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
