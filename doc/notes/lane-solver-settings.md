# Lane: solver settings

Every bench now runs with `.option reltol=1e-3 klu` and `tran 2p STOP 0 20p` (a 20 ps maximum step),
set once in `benches/clock_path.py` (SOLVER). We took the setting from a lock trial of the clock
path as it stood before this round of repairs (ct_comp, pulse_gen, v2i, ring_osc, phase_det and bias
at tt, ring code 194, 300 symbols of PRBS7 PAM4 from an ideal source through 1 kohm), run once with
the edge path's data detuned 3% and injection off (free-running frequency after 60 ns) and once at
1.25 GBd with inj 15 (locked phase on the data grid). Schematic, `build/lead/solver/solver.py`.

| setting | free running (MHz) | against 2 ps | locked phase (UI) | against 2 ps |
|---|---|---|---|---|
| 2 ps, sparse (reference) | 622.068 | | 0.7550 | |
| 20 ps, KLU | 621.331 | -0.12% | 0.7660 | +0.011 |
| 20 ps, sparse | 621.331 | -0.12% | 0.7660 | +0.011 |
| 10 ps, KLU | 623.951 | +0.30% | 0.7235 | -0.032 |
| 5 ps, KLU | 623.311 | +0.20% | 0.7382 | -0.017 |

- KLU gives the same figures as the sparse solver to the last digit, so it changes only the speed.
- The frequency moves by less than 0.4% at every setting, but no setting holds the locked phase to
  0.01 UI: 20 ps misses by 0.001 UI, and 10 and 5 ps miss by more. The locked phase follows the
  free-running offset through Adler's relation (0.12% at a 1.4% range is 0.014 UI), so the phase
  criterion asks for about 0.09% of frequency agreement on this trial. We took 20 ps, the closest
  setting, and note the 0.001 UI miss here.
- The lane and lock benches measure the ring's free-running frequency with the same setting and
  centre the ring on it, so the offset that moves the locked phase above is not carried into them.
- With KLU and 20 ps the final lane deck costs 1.14 CPU s a simulated bit at tt (752 bits, 859 CPU s,
  lane bench of this round), against about 4 s before.

## KLU from the sparse operating point (second attempt at the lane's CPU)

The final lane deck takes the sparse solver because KLU's operating point of the whole slice falls
back on a transient op. We tried to keep KLU's speed for the transient alone: an op-only run of the
lane deck on the sparse solver wrote every node, and a KLU run of the same deck started from those
values as `.nodeset`, so its Newton iteration began at the solution and needed no stepping. The deck
was the tt lane deck of `make lane-step` (rx_slice, two rx_bank, driver and channel), cut short,
schematic, run beside other simulations on the machine (`build/try/klu`).

| run | operating point | 30 ns (CPU s) | 120 ns (CPU s) |
|---|---|---|---|
| sparse | dynamic gmin, about 80 s | 221 | 801 |
| KLU, no nodeset | true gmin after dynamic gmin failed | 197 | |
| KLU with the sparse op as nodeset | direct | 222 | 622 |

The KLU transient is about 15% faster, and the sparse op that it needs costs the same 80 s, so
the whole deck gains under 10%. The 1.14 CPU s a bit that KLU gave before the slice's split and the
lighter demux14 could not be repeated. The lane keeps the sparse solver. The clock-path decks move to
it too (notes/clock-ring-latch-ss-cold.md), where it was no slower: 40 against 47 CPU s for the
free-running run at ss_cold, code 340.

The other savings of this round are in the code search: the ring search starts from codes 150 and
350, which hold the 625 MHz code of every corner, and widens to 0 or 511 only where they do not, and
the threshold transfer takes two codes on a 250-cycle ramp instead of three on 500 cycles.

## KLU from the sparse operating point (third attempt, landed)

The final lane deck now solves its operating point once with the sparse solver in an op-only run,
which writes every node voltage (ngspice `wrnodev`, 1,815 nodes at tt). The transient run takes
`.option klu` and gets those voltages as `.nodeset` lines, so KLU's operating point starts at the
solution and converges at once. An `.ic` would do the same but holds the nodes inside the blocks
through the operating point, which tests/test_deck_sources.py counts as a source on an IP port.

We checked it on the tt lane deck cut to 168 symbols, with the codes of the logic trained on
model/params/tt.txt (ring 182, sel 2, fine 2, pdtrim 4, thresholds 49 0 -48 and 48 0 -48), schematic.
The two runs ran side by side on the shared machine (load about 10 on 8 cores), and the figures
are taken over symbols 112 to 166, after the ring has settled (`build/try/klu`).

| run | CPU s | ring frequency (MHz) | locked phase of ph0 (UI) | clk_e phase (UI) |
|---|---|---|---|---|
| sparse, own operating point (reference) | 945 | 624.683 | 0.2987 | 0.0829 |
| sparse op-only run, then KLU from its nodesets | 85 + 644 | 624.682 | 0.2988 | 0.0830 |

- The frequency differs by 0.0001% and the locked phase by 0.0001 UI, far inside the 0.1% and
  0.01 UI that a faster setting must hold.
- The whole costs 729 against 945 CPU s (23% less), the transient alone 32% less. The earlier
  attempt above measured 15% on 120 ns of a heavier slice.
- The lane bench takes this setting for its final deck (`FINAL_SOLVER` in benches/lane.py). The
  smaller decks of the lane's own search keep the sparse solver.
