# Estimated wire loads on every switching node

## What changed

The review of the built circuits (CK-3) found that v2i, clk_buf, slicer, clk_div, therm_dec and bias
carried no estimated wire load, and that rx_slice left its edge-path, bias and divided-clock nets
unloaded while the block testbenches loaded some of them. Every block now has a `WIRE LOADS` section
with a capacitor on each internal net that a MOSFET or a sub-cell touches:

| net | load |
|---|---|
| between stacked devices (a NAND's middle node, a pair's tail) | 0.5 fF |
| a cell's own output or a gate net with up to two loads | 1 fF |
| a gate net with three or four loads | 2 fF |
| a net that runs across the block (select lines, bias lines, clk_buf's coupled inputs) | 5 fF |

rx_slice loads its nets between blocks: 10 fF on in_p/in_n, comp_p/comp_n and tap_p (phase_det sits
beside pulse_gen), 20 fF on each bias line, 30 fF on
clk_fix, clk2, clk_sym, clk_word and early, which cross to both banks or to the logic. In rx_bank the
DAC-to-slicer and slicer-to-decoder nets take 5 fF and the eight word bits 20 fF each. Register code
bits and iref are static and carry none. The loads already in place (ring phases, CTLE output,
cm_ref, pads) are unchanged. The sizes follow the plan's 10 fF for a local net and 20 to 30 fF for a
net that crosses the slice, with smaller values for nodes inside one cell.

The decks that wire blocks without rx_slice (benches/clock_path.py, and through it the lock bench,
the lane's search and the model bench's clock runs) read their loads from blocks/rx_slice.sp
(`slice_wire_loads`), so they cannot drift from the slice. tests/test_wire_loads.py fails on a block
net or an rx_slice net without a load, and on the checker's own cases in tests/cases/loads_*.sp.

## Effect at tt

Block testbenches, `python3 benches/blocks/run_tb.py benches/blocks/NAME_tb.sp --corner tt`, schematic,
before and after on the same machine where both ran:

| figure | before | after |
|---|---|---|
| clk_buf delay, phase_sel 0, fine 0 (ps) | 946 | 1205 |
| clk_buf fine range (UI) | 0.326 | 0.372 |
| clk_buf fine step, smallest / largest (ps) | 28.0 / 43.0 | 35.4 / 48.9 |
| clk_buf even-to-odd spacing, worst (UI) | 0.9995 | 0.9990 |
| clk_buf power, fine 0 / fine 7 (uW) | 853 / 964 | 944 / 1060 |
| clk_fix delay from ph0 (ps) | 535 | 630 |
| bias outputs (uA) | 9.80 to 9.94 | unchanged |

After the change (no second run of these before it; earlier figures are in the blocks' notes):
clk_div takes 473 ps from clk to clk2 and 230 uW; ct_comp 278 ps (small overdrive) and 204 ps (large),
1.26 mW; the CTLE peaks 1.76 dB at 625 MHz with 2.32 mW; demux14 keeps at least 388 ps from a data
change with 0 word errors on both edges; pulse_gen's pw 3 width is 341 ps at its testbench's ring
code 178; the slicer resolves 2 mV in 207 ps with 2.6 mV of kickback and 149 uW.

The ring slows most. With every load in place (its tails and swing-loop nodes, 20 fF on tail2, and
clk_buf's coupled inputs behind each phase) the 625 MHz code at tt moved from 179 to 252 (lane search
below), and ring_osc_tb read 589.6 MHz at its own fixed code. clk_buf's coupled inputs take most of
it: with the injection path unloaded (below) the lock bench's code at tt is still 251.

## The lane at tt on the loaded netlist

`python3 benches/lane.py --corner tt` at commit 81c2dc2, its own code search, schematic, on a machine
shared with six other benches: ring code 252, sel 0, fine 4, thresholds +-50; 0 errors in 144
symbols (574 bits simulated), DDJ 0.0409 UI, settling 0.0035 UI, 3.013 pJ/bit, 46.6 CPU minutes
(2.90 CPU s a simulated bit on the final deck). The CI run of 86e8291 read 0.0585 UI and 2.782 pJ/bit at
tt before the loads.

## phase_det and tap_p

With 20 fF on tap_p the second phase_det (the landed one before this change) gave one sampling clock
in the model bench's 40 ns reference run at tt: tap_p is low only for about half a pulse width, and
the heavier net swallowed the low pulse that recharges its trim node. 10 fF (phase_det beside
pulse_gen) did not bring it back either. The third phase_det (notes/clock-phase-det-trim.md)
precharges a small node on tap_p's low phase and clears its clock itself, and is the one now used.

## The injection path stays unloaded for now

With every load in place the lock window shrank on its upper side. Lock bench by hand
(`python3 benches/lock.py --corner C`, schematic, inj 12), against the runs before the loads
(notes/clock-lock-bench-cpu.md):

| netlist | corner | code | above / below (%) |
|---|---|---|---|
| before the loads | tt | 177 | 1.403 / 1.197 |
| every load | tt | 254 | lost at +1.05, held at +1.00 / held at -1.05 |
| every load, tail2 at 5 fF | ss_hot | 313 | lost at +1.05 |
| every load | ss_hot | 318 (given) | 1.149 / 1.500 |
| no loads in v2i, ring_osc, pulse_gen, nor on pulse_p/n, iring, iring_pg, tail2 | tt | 251 | 1.134 / 1.458 |
| the same and clk_buf unloaded too | tt | 178 | 1.125 / 1.483 |

The loads in the injection path (v2i's switched nodes, the ring's tails and the pulse nets) take
the upper side from above 1.05% to about 1.0% at tt, while clk_buf's loads slow the ring but leave
the window where it was. This is the charge sharing at v2i's switches that CK-1 describes, made
worse by the added capacitance, so v2i, ring_osc and pulse_gen and the nets between them keep no
estimated loads until CK-1's repair and the drawn clock, whose extraction then gives the real ones.
tests/test_wire_loads.py lists them (OPEN_CELLS, OPEN_NETS) and fails once one of them is loaded, so
the list cannot go stale. The lock bench's fallback trial now sits at 1.0% instead of 0.5%, the
smaller side's limit, so a side lost at 1.05% but held at 1.0% reads as its held bound of 1.0%.

## Corner files

`make params` on the fully loaded netlist with the third phase_det (wt_params, not committed) read
model margins of 0.537, 0.435, 0.419 and 0.503 UI at tt, ss_hot, ss_cold and ff_cold, but the single
kicks put the lock window at 4.1% wide at ss_cold (the test's sanity bound is 4%), and the logic bench
failed 21 of 109 cases on those files, all at ss_hot and ss_cold (ring 0.33% off, pdtrim at a rail,
PHASE 0.031 to 0.048 UI off). The committed files stay those of the schematic before the loads
(signoff/pending, corner_files); the lane makes its own corner file on its own netlist every run.
