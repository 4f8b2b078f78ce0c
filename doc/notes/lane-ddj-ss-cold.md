# Lane: clock DDJ at ss_cold and the edge path

The lane at ss_cold (schematic, inj 12, ring code 316, 752 bits) measured 0.0936 UI of clock DDJ
against the 0.08 UI row. Every middle crossing of the CTLE output reaches the ring through ct_comp,
pulse_gen and v2i, so we measured how much data-dependent timing that path adds, and how much the
clock moves when ct_comp is replaced by an ideal decision.

ct_comp is not the main part. The CTLE output's own zero crossings spread 82 to 84 ps (0.10 UI)
over the transition types, and ct_comp adds 15 ps at ss_cold and 19 ps at tt. With an ideal
comparator the clock-path deck still measures 0.084 to 0.087 UI at ss_cold. The corner
difference comes after the pulses: tt has the larger spread at the pulses and the smaller DDJ.
The committed ct_comp is unchanged.

## Measurement

The deck is `benches/clock_path.py` `deck()` built as the lock bench builds a trial: channel,
rx_term, the CTLE with its wire and six slicer inputs, ct_comp, pulse_gen, v2i, ring_osc,
phase_det, clk_buf and clk_div on the bias block. Codes are inj 12, pw 3, pdtrim 8, sel 0 and
fine 0, with ring code 316 at ss_cold and 204 at tt. The driver sends 330 PRBS7 symbols at
1.25 GBd, and the solver is the deck's own (KLU, 20 ps maximum step). All figures are schematic.
The runs are `build/diag/NAME/edges.sp` in the wt_comp worktree, made and measured by the scratch
script `build/diag/edge_delay.py`.

For every middle crossing of cp - cn after symbol 40 we take:

- the crossing's offset from the symbol grid (the grid fitted to the mean crossing phase);
- the delay to the rising edge of comp_p (rising data) or comp_n (falling data) at vdd/2, which
  are the edges that pulse_gen times from;
- the delay to the rising edge of pulse_p at vdd/2.

The transition type comes from the CTLE output levels at the eye centre on either side of the
crossing. Rising and falling transitions of one type agree within 1 ps, so they are merged
below, and within one type the edges agree within 2 ps. Clock DDJ is the peak-to-peak deviation
of the clk_e and clk_o rising edges after symbol 150 (90 of each) from one fitted grid
(`measure.clock.ddj_banks_ui`). It is a figure of this deck, without the slicers, th_dacs and
demultiplexer of the slice, so it reads a little below the lane (0.0916 against 0.0936 UI at
ss_cold).

## Delay by transition type

Committed ct_comp, runs `ss_cold_ddj_real` and `tt_ddj_real`.

| transition | slope at crossing | crossing against grid | ct_comp delay | pulse_p delay | crossing plus pulse_p delay |
|---|---|---|---|---|---|
| ss_cold, +-1 to -+1 | 0.91 mV/ps | +2.8 ps | 211.0 ps | 498.6 ps | 501.4 ps |
| ss_cold, +-1 to -+3 | 1.45 mV/ps | -41.8 ps | 197.6 ps | 484.5 ps | 442.7 ps |
| ss_cold, +-3 to -+1 | 1.83 mV/ps | +40.6 ps | 204.1 ps | 493.5 ps | 534.1 ps |
| ss_cold, +-3 to -+3 | 2.80 mV/ps | +1.7 ps | 196.5 ps | 483.3 ps | 485.0 ps |
| ss_cold, spread | | 82.4 ps | 14.6 ps | 15.6 ps | 91.5 ps |
| tt, +-1 to -+1 | 0.75 mV/ps | +2.5 ps | 211.9 ps | 436.3 ps | 438.8 ps |
| tt, +-1 to -+3 | 1.19 mV/ps | -42.3 ps | 192.6 ps | 417.4 ps | 375.1 ps |
| tt, +-3 to -+1 | 1.43 mV/ps | +41.8 ps | 208.6 ps | 434.1 ps | 475.9 ps |
| tt, +-3 to -+3 | 2.26 mV/ps | +1.4 ps | 192.9 ps | 417.9 ps | 419.3 ps |
| tt, spread | | 84.1 ps | 19.4 ps | 19.2 ps | 101.1 ps |

pulse_gen adds at most 3 ps of type dependence. ct_comp is slowest on the transitions that end on
+-1 and fastest on those that end on +-3, so the +-1 to -+3 transitions, which already cross
42 ps early, also get the shortest delay. This widens the spread at the pulses from 82 to 92 ps
at ss_cold and from 84 to 101 ps at tt.

## Runs compared

The ideal comparator is a diagnostic subcircuit with no input load: a tanh decision on the input
difference and a 180 ps transmission-line delay. The sharp version (`build/diag/ideal_comp.sp`,
500 /V, RC output edges) switches between two solver steps, so its timing scatters by about
10 ps per edge and its type spread (6 to 7 ps) is that scatter. The soft version
(`build/diag/ideal_soft_comp.sp`, 50 /V, 10 ohm outputs) is resolved within 3 ps. The two give
0.0844 and 0.0867 UI at ss_cold, and we take that 0.002 UI as the resolution of the DDJ figures
in this deck. Figures in parentheses are the sharp version's scatter.

| run | corner | ct_comp | inj | pw | crossing spread | ct_comp spread | spread at pulse_p | pulse_p width | clock DDJ |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_ddj_real | ss_cold | committed | 12 | 3 | 82.4 ps | 14.6 ps | 91.5 ps | 399 ps | 0.0916 UI |
| ss_cold_ddj_ideal | ss_cold | ideal, sharp | 12 | 3 | 71.9 ps | (6.4 ps) | 74.7 ps | 401 ps | 0.0844 UI |
| ss_cold_ddj_ideal_soft | ss_cold | ideal, soft | 12 | 3 | 71.7 ps | 4.5 ps | 71.2 ps | | 0.0867 UI |
| ss_cold_ddj_cas10 | ss_cold | cascoded input pair | 12 | 3 | 81.8 ps | 17.0 ps | 99.5 ps | 400 ps | 0.0899 UI |
| ss_cold_ddj_pw2 | ss_cold | committed | 12 | 2 | 82.4 ps | 14.6 ps | 91.2 ps | 359 ps | 0.0916 UI |
| ss_cold_ddj_inj9 | ss_cold | committed | 9 | 3 | 82.4 ps | 14.6 ps | 91.4 ps | 399 ps | 0.0845 UI |
| ss_cold_ddj_ideal_inj9 | ss_cold | ideal, sharp | 9 | 3 | 71.9 ps | (6.6 ps) | 75.1 ps | | 0.0841 UI |
| tt_ddj_real | tt | committed | 12 | 3 | 84.1 ps | 19.4 ps | 101.1 ps | 315 ps | 0.0548 UI |
| tt_ddj_ideal | tt | ideal, sharp | 12 | 3 | 71.9 ps | (7.3 ps) | 74.5 ps | 332 ps | 0.0465 UI |

What the runs show:

- ct_comp's share of the clock DDJ is 0.005 to 0.007 UI at ss_cold and 0.008 UI at tt. About
  half of its share of the spread at the pulses is its input load, not its delay. Without that
  load the CTLE edges are faster (1.10 against 0.91 mV/ps on the +-1 to -+1 crossings at
  ss_cold) and the crossing spread falls from 82 to 72 ps at both corners. The 20/0.35 input
  pair is sized for the offset, so its gate capacitance cannot be traded freely.
- ss_cold stays above 0.08 UI even with an ideal comparator, with inj 12 or 9, so no redesign of
  ct_comp alone can close the row.
- The ring responds more strongly to the same pulse pattern at ss_cold. tt has the larger spread
  at the pulses (101 against 92 ps) and 0.055 against 0.092 UI of DDJ. Lowering inj from 12 to 9
  at ss_cold takes 0.007 UI off, as much as an ideal comparator, while narrower pulses (pw 2)
  change nothing. The two do not add, since the ideal comparator at inj 9 gives 0.0841 UI. The
  lock range at inj 9 was not measured, so we do not know whether it still meets 1.1%.

## ct_comp variant tried

A cascode on the input pair (NMOS 10/0.15, gates at vdd) removes the Miller part of the input
capacitance. The input pair kept at least 0.46 V across it at every corner, and the power did
not change. In the block testbench the input edge became faster (0.28 against 0.32 UI) and
comp_delay_spread_ps fell at every corner, but the large-overdrive delay rose by 19 to 21 ps and
comp_spread_a300_ps rose at every corner. In the clock-path deck at ss_cold the crossing spread
hardly moved (81.8 against 82.4 ps), and ct_comp's delay rose to 205 to 222 ps with its type
spread up from 14.6 to 17.0 ps. We take the added delay to come from the pole at
the cascode's source node, which was not checked on its own. The variant was not landed.

The block testbench ramps its input through 800 ohm, so a lighter input load speeds the very edge
that it times from. Its spread figures improved where the spread in the clock path got worse,
and they should not be taken as a proxy for the lane.

Block testbench `benches/blocks/ct_comp_tb.sp` through `run_tb.py`, schematic, committed block
against the cascode variant (runs `build/tb_before/CORNER` and `build/tb_cas10/CORNER`):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| comp_delay_small_ps | 276.5 / 279.5 | 319.1 / 320.5 | 284.0 / 281.0 | 243.3 / 244.5 |
| comp_delay_large_ps | 203.5 / 224.6 | 246.5 / 265.8 | 225.9 / 247.2 | 169.4 / 188.5 |
| comp_delay_spread_ps | 73.0 / 54.9 | 72.6 / 54.7 | 58.1 / 33.8 | 73.9 / 56.0 |
| comp_spread_a150_ps | 77.1 / 71.4 | 85.2 / 76.7 | 62.1 / 51.6 | 74.2 / 69.6 |
| comp_spread_a300_ps | 57.0 / 63.1 | 59.8 / 60.8 | 39.5 / 47.4 | 60.8 / 67.2 |
| comp_rise_spread_ps | 54.0 / 48.2 | 75.7 / 67.1 | 46.7 / 37.9 | 39.1 / 34.4 |
| comp_pn_skew_ps | 25.8 / 25.5 | 12.4 / 12.0 | 13.5 / 13.1 | 37.8 / 37.5 |
| comp_input_edge_ui | 0.317 / 0.282 | 0.311 / 0.278 | 0.328 / 0.283 | 0.321 / 0.284 |
| comp_power_mw | 1.258 / 1.257 | 1.109 / 1.108 | 1.065 / 1.062 | 1.358 / 1.358 |

The offset of the variant was not measured, since it was not landed.

## Open items

- Most of the DDJ at ss_cold comes from the PAM4 crossing positions themselves and from how
  strongly the ring follows each injected edge there. ct_comp alone cannot close the row. The
  injection at ss_cold (inj, with the lock range kept at 1.1 to 1.3%) took 0.007 UI off at inj 9
  and did not close it either in this deck. The recorded fallback, which injects only on
  symmetric transitions, was not tried here.
- By the split of the spread at the pulses, a ct_comp with no type-dependent delay would take
  roughly half of its share off and a lighter input the other half; neither was measured on
  the clock on its own. A run of the ideal decision behind the committed block's input load
  stalled at 3.8 ns (time step) and was stopped.
