# rx_term: pad capacitance at the slow transistor corners

The rx_term testbench (`benches/blocks/rx_term_tb.sp`) drives the pads from a 100 ohm differential
port at a 0.9 V common mode and loads out_p and out_n with a copy of the CTLE's input stage (its LVT
pair, split tails, degeneration and loads). The pad capacitance is taken from the imaginary part of
one pad's admittance at 625 MHz in differential mode, with the current of the series branch to the
CTLE taken off, so it holds the pad metal, the clamps and the resistor parasitics. The input
capacitance keeps that branch in.

## Result

Schematic. tt from `python3 run_tb.py rx_term_tb.sp --corner tt` into build/h_crossed/dev_rx_term_tt,
the crossed corners from the `make crossed-corners` recipe run into build/h_crossed/run.

| corner | pad and clamps (fF) | with the CTLE input (fF) | Zdiff at 10 MHz (ohm) | return loss to 625 MHz (dB) |
|---|---|---|---|---|
| tt | 200.3 | 283.4 | 100.1 | 31.1 |
| ss_cold_hv | 203.8 | 290.2 | 111.1 | 24.2 |
| ff_hot_lv | 196.3 | 278.0 | 89.9 | 24.6 |
| ss_lowrc | 203.4 | 285.3 | 89.5 | 24.4 |
| ff_highrc | 197.1 | 282.2 | 111.5 | 24.0 |

The 200 fF a side of the architecture, which is also the pad capacitance of the channel model, is
exceeded by up to 4 fF at both ss corners and met at tt only to within 0.3 fF. Return loss stays
12 dB above its limit, so the miss matters to the channel model rather than to the return loss row.

## Cause

The pad metal is a fixed 147 fF estimate, and the two 40 um clamps on each pad add 42 to 50 fF. The
spread follows the transistor corner, not the capacitor corner (ss_lowrc, with low capacitors, reads
as high as ss_cold_hv), so it is the clamps' junctions that carry the pad over the budget.

## Fix

Not applied here, since rx_term is outside this work. Clamps of 36 um instead of 40 um would take
about 4 fF off each pad, or the budget of the pad metal can be revised once the pad is drawn.
