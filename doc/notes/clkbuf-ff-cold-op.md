# clk_buf: whole-slice operating point at ff_cold

## What fails

At ff_cold, ngspice cannot find the operating point of the whole slice by Newton, gmin stepping or
source stepping. It falls back to its transient op, which sometimes works and sometimes stops with
"timestep too small" at the body node of an LVT input device in clk_buf's n converter (the lane's
training run). At tt the same deck converges by dynamic gmin stepping.

We built the lane's training deck with a script in the run folder (build/h_op/slice_op.py). It has
the driver, channel, rx_slice and every schematic as the blocks stood at the start of this work,
with ring code 2, inj 15, pw 3, sel 0, fine 0 and every threshold code at 0. Each run is `op`
only unless marked tran (then 3 ns). CPU seconds are for the whole ngspice process.

| run | deck | corner | dynamic gmin | true gmin | source stepping | transient op | CPU s |
|---|---|---|---|---|---|---|---|
| tt0_tran | whole slice, tran | tt | converged | | | | 151 |
| ff0_tran | whole slice, tran | ff_cold | failed | failed | failed (singular matrix at xbuf.ac45n) | converged | 354 |
| ff1_op | whole slice | ff_cold | failed | failed | failed | converged | 271 |
| ring_ff | bias, ring_osc, v2i, phase_det, clk_buf, clk_div, tran | ff_cold | converged | | | | 10 |

The tt0_tran and ff0_tran figures include the 3 ns transient. The transient op of ff0_tran is not
a DC solution. Its ac nodes differ from cm_in by up to 1.1 mV, and the idle bank units of the
ramps sit at 0.55 V where a true DC solution (ring_ff) gives 0.94 V.

## What was tried

Each suspect was changed in a copy of clk_buf and the whole slice was run again at ff_cold, `op`
only. Runs marked diagnostic hold ideal resistors and are not circuit proposals.

| run | change to clk_buf | outcome | CPU s |
|---|---|---|---|
| ff3_op_clamp | idle bank units clamped to vss by NMOS switches on the inverted fine bits | as ff1_op | 323 |
| ff4_op_linr | coupling resistors as linear resistors of the same value (diagnostic) | as ff1_op | 269 |
| ff10_op_short | coupling and filter resistors of 1 ohm, so the converter inputs sit at the bias diode (diagnostic) | as ff1_op | 276 |
| ff6, ff7 | pull-down of each converter output 10 % and 30 % wider, so the balanced output rests low | stopped unfinished at 260 CPU s | |
| ff8, ff9 | none, but the slicers' clocks (ff8) or the divider and demux clocks (ff9) tied to vss in rx_slice (diagnostic) | stopped unfinished at 155 CPU s | |
| ff14_op_noramp | ramps replaced by two inverters each (diagnostic) | as ff1_op | 294 |
| ff15_op_nolatch | output latch replaced by two inverters (diagnostic) | as ff1_op | 323 |
| ff5_op_tied | block removed, outputs held low by 1 kohm, ibias ends in the same diode (diagnostic) | true gmin stepping converged | 106 |
| ff11_op_convonly | coupling, converters and restore inverters only, outputs held low by 1 kohm (diagnostic) | true gmin stepping converged | 137 |
| ff12_op_logiconly | converters and coupling removed, converter outputs held low by 1 kohm, swap, ramps, latch and drivers kept (diagnostic) | both gmin steppings failed, source stepping converged | 149 |

The AC coupling is not the cause. Neither the kit's nonlinear xhigh_po model nor the weak DC path
through 287 kohm changes the outcome, and with the converter inputs tied straight to the bias
diode the op fails in the same way. Every node of the coupling has a DC path, and in the solutions
found by stepping (tt0_tran, ring_ff) the eight ac nodes equal cm_in.

The idle bank capacitors are held only by leakage, which at -40 C is small, but clamping them did
not help either. The clamp is not in the block, because it adds junction capacitance to every
unit and so changes the fine steps.

## Where it is

- Without clk_buf the rest of the slice already fails dynamic gmin stepping at ff_cold and needs
  true gmin stepping (ff5_op_tied), so the deck is close to failing before clk_buf is added.
- The converters alone keep it there (ff11_op_convonly).
- The logic behind the converters alone makes both gmin steppings fail, and source stepping still
  converges (ff12_op_logiconly).
- Only with both parts in place do all three methods fail (ff1_op).
- Removing the ramps (ff14_op_noramp) or the latch (ff15_op_nolatch) from the complete block
  does not bring it back, so no single stage of the logic is the cause.

The logic holds the one bistable element of the block, the NOR latch at the output. At DC both set
inputs are high, so both latch outputs are low and the DC state of clk_buf is unique (clk_e and
clk_o low, clk_fix high, at tt in tt0_tran and at ff_cold in ring_ff). Gmin stepping starts with
every node pulled towards ground, where both set inputs are low and the latch, whose halves are
identical, would hold a symmetric state at its balance point. We made the two halves unequal
(n devices of the latch_o gate 0.6 um against 0.5 um, ff13_op_latchskew, 277 CPU s) and the op
failed as in ff1_op, so that symmetry is not the cause either.

We read this as a deck that is marginal at ff_cold as a whole, where clk_buf's 180 MOSFETs,
and not one node of them, tip the stepping methods into failure. It is not proven.

## Status

No change to blocks/clk_buf.sp was made, because none of the changes tried gave the whole slice
an operating point by stepping at ff_cold. No convergence aid was added to a bench. Such an aid is
allowed only where the circuit has one DC state, and the slice has many (the slicers' output
keepers, the demux and the divider), so an aid would have to act on clk_buf's nodes alone. The
transient op still converges in ff0_tran and ff1_op, but the lane's training run shows that this
cannot be relied on.

The next step is to bisect the rest of the slice with clk_buf held as in ff5_op_tied, since
dynamic gmin stepping already fails there and converges at tt. The blocks are being revised by
others, so that bisection belongs to the revised netlist.

## The solver, not the circuit

On the revised blocks the whole lane deck lost its operating point at tt and ss_cold as well, with
KLU: dynamic gmin, true gmin and source stepping failed (singular matrix at xslice.xbuf.ac45n at tt,
xbuf.ac90n at ss_cold) and the transient op then ran for more than 30 CPU minutes without finishing
(`build/lane/tt_final`, `build/lane/ss_cold`). The same deck at tt as an op-only run converged at
once by dynamic gmin stepping with the sparse solver and the stock settings, and also with KLU when
its DC iteration limit was raised to 1000 (`build/lane/tt_final/op_d`, `op_e`). The failure follows
the linear solver, and no node of clk_buf had to change.

The lane's whole-slice deck now uses the sparse solver with the stock stepping (SLICE_OPTIONS in
benches/lane.py). No convergence aid (nodeset, initial condition, shunt resistance) is used. It costs
about 15% more CPU than KLU on that deck. The smaller decks of the clock path, the eye and the
thresholds keep KLU, whose operating points converged by dynamic gmin stepping at every corner run.
Whether the slice now converges at ff_cold is shown by the lane run there.
