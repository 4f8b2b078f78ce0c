# Estimated wire loads

## What changed

The review of the built circuits (CK-3) found that several blocks carried no estimated wire load and
that rx_slice left most nets between blocks unloaded, while the block testbenches loaded some of
them. The data path, the dividers and the bias block now have a `WIRE LOADS` section with a
capacitor on each internal net that a MOSFET or a sub-cell touches (bias, ctle, slicer, th_dac,
therm_dec, demux14, clk_div):

| net | load |
|---|---|
| between stacked devices (a NAND's middle node, a pair's tail) | 0.5 fF |
| a cell's own output or a gate net with up to two loads | 1 fF |
| a gate net with three or four loads | 2 fF |
| a net that runs across the block (select and bias lines) | 5 fF |

rx_slice loads each bias line with 20 fF, and clk_fix, clk2, clk_sym, clk_word and early with 30 fF,
since they cross to both banks or to the logic. In rx_bank the DAC-to-slicer and slicer-to-decoder
nets take 5 fF and the eight word bits 20 fF each. Register code bits and iref are static and carry
none. The loads already in place (ring phases, CTLE output, cm_ref, pads) are unchanged, as are the
few that the clock blocks already had.

The decks that wire blocks without rx_slice (benches/clock_path.py, and through it the lock bench,
the lane's search and the model bench's clock runs) read their loads from blocks/rx_slice.sp
(`slice_wire_loads`), so they cannot drift from the slice. tests/test_wire_loads.py fails on a block
net or an rx_slice net without a load, and on the checker's own cases in tests/cases/loads_*.sp.

## The clock path stays unloaded for now

The first cut loaded every block and every net. The injection-locked clock did not take it:

| netlist | corner | run | code | lock window above / below (%) |
|---|---|---|---|---|
| before the loads | tt | lock bench by hand (notes/clock-lock-bench-cpu.md) | 177 | 1.403 / 1.197 |
| before the loads | ss_hot | the same | 224 | 1.052 / 1.552 |
| every load | tt | `python3 benches/lock.py --corner tt` | 254 | lost at +1.05, held at +1.00 / held at -1.05 |
| every load | ss_hot | `python3 benches/lock.py --corner ss_hot --ring 318` | 318 | 1.149 / 1.500 |
| every load, tail2 at 5 fF | ss_hot | signoff sim, lock | 313 | lost at +1.05 |
| all but v2i, ring_osc, pulse_gen and their nets | tt | by hand | 251 | 1.134 / 1.458 |
| the same | tt, ss_cold, ff_cold | CI run of 09230e9 | 247, 376, 203 | 1.051, 1.051, 1.050 (smaller side) |
| the same | ss_hot | CI run of 09230e9 | 312 | lost at +1.05 and at +1.00 |

clk_buf's coupled inputs slow the ring most (the 625 MHz code at tt moves from 179 to about 250),
and the loads in the injection path (v2i's switched nodes, the ring's tails, the pulse nets) take the
upper side of the window down, which is the charge sharing at v2i's switches that CK-1 names, made
worse by the added capacitance. The upper side at ss_hot read 1.052% before the loads, just above the bench's
1.05% trial (fl1_width_tracking), so ct_comp, pulse_gen, v2i, ring_osc, phase_det and clk_buf, and the nets
between them, keep no estimated loads until the clock repairs and the drawn clock, whose extraction
then gives the real ones. The third phase_det (notes/clock-phase-det-trim.md) and a doubled tap
driver in pulse_gen, which it needed once tap_p carried a load, went out with them. The wire-load test
lists these blocks and nets (OPEN_CELLS, OPEN_NETS) and fails once one of them is loaded, so the list
cannot go stale.

The lock bench's fallback trial now sits at 1.0%, the lock range row's limit, instead of 0.5%, so a
side lost at 1.05% but held at 1.0% reads as its held bound of 1.0%.

## Effect on the blocks and the lane at tt

Block testbenches, `python3 benches/blocks/run_tb.py benches/blocks/NAME_tb.sp --corner tt`, schematic,
with every load of the first cut: clk_div 473 ps from clk to clk2 and 230 uW; the CTLE peaks 1.76 dB
at 625 MHz with 2.32 mW; demux14 keeps at least 388 ps from a data change with 0 word errors on both
edges; the slicer resolves 2 mV in 207 ps with 2.6 mV of kickback and 149 uW; the bias outputs are
unchanged. clk_buf's delay grew from 946 to 1205 ps and its power from 853 to 944 uW at fine 0; that
block is unloaded again.

`python3 benches/lane.py --corner tt` at commit 81c2dc2 (every load, the lane's own code search then)
counted 0 errors in 144 symbols (574 bits simulated), DDJ 0.0409 UI, settling 0.0035 UI, 3.013 pJ/bit,
46.6 CPU minutes.

## Corner files

`make params` on the fully loaded netlist (not committed) read model margins of 0.537, 0.435, 0.419
and 0.503 UI at tt, ss_hot, ss_cold and ff_cold, but the single kicks put the lock window at 4.1% wide
at ss_cold (the test's sanity bound is 4%), and the logic bench failed 21 of 109 cases on those files,
all at ss_hot and ss_cold (ring 0.33% off, pdtrim at a rail, PHASE 0.031 to 0.048 UI off). The
committed files stay those of the schematic before the loads (signoff/pending, corner_files); the lane
makes its own corner file on its own netlist in every run.
