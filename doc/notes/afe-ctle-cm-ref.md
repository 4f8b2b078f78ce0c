# ctle: output common-mode replica (cm_ref)

## Design

The CTLE output common mode moves from 1.11 V to 1.45 V over the corners, and the threshold DACs
must sit at the same level for the slicer's threshold pair to map one to one onto the signal pair.
The CTLE therefore carries a half-size replica of one side, whose drain is brought out as cm_ref:

- a tail of 28 units (half of one side's 56) from the same ibias diode,
- a pair of 8 x 5 um LVT devices (half of one side's 16),
- a load of four 500 ohm units in series (twice one side's two).

The replica runs at the main pair's current density and tail drain voltage, so its drop across the
load equals that of each output at balance. Its gate takes the input common mode through 100 kohm of
xhigh_po from each input and a 200 fF MIM, which keeps the replica off the termination. cm_ref is
held by a 0.5 pF MIM and drives only the gates of the six th_dac servos, so it carries no DC load.

| port | direction | level |
|---|---|---|
| in_p, in_n | in | from rx_term, common mode 0.9 V from the driver |
| out_p, out_n | out | to the slicers and ct_comp, common mode 1.11 to 1.45 V |
| ibias | in | 10 uA from the bias block |
| cm_ref | out | output common mode, 2 kohm, gates only |

The replica costs 250 uA, which brings the block to 2.09 to 2.43 mW against the 2.5 mW budget.

## Results

Schematic, `benches/blocks/ctle_tb.sp`: source at 0.9 V common mode behind 50 ohm a side, rx_term,
the CTLE loaded by ct_comp, 30 fF of wire a side and six slicers in reset with their th_dacs at code
0 on cm_ref. Gain is from the pads to the output. The second common-mode column has a DC input of
about 200 mV across the pads, near the outer level.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| output common mode (V) | 1.289 | 1.114 | 1.175 | 1.454 |
| cm_ref minus output common mode (mV) | 0.0 | 0.0 | 0.0 | 0.0 |
| same with 200 mV across the pads (mV) | -2.4 | -6.5 | -11.1 | -0.9 |
| th_dac output common mode minus cm_ref (mV) | 5.2 | 5.0 | 4.9 | 10.4 |
| DC gain (dB) | -0.45 | -0.14 | 0.36 | -0.68 |
| gain at 625 MHz (dB) | 1.30 | 2.46 | 2.65 | 0.29 |
| peaking at 625 MHz over DC (dB) | 1.75 | 2.61 | 2.29 | 0.97 |
| power with ibias (mW) | 2.32 | 2.21 | 2.09 | 2.43 |

At balance the replica matches the output common mode to within the solver's tolerance. With a
large differential input the outputs' mean rises by up to 11 mV (ss_cold), because the low side's
tail is pushed towards triode (see afe-ctle-headroom.md), and the replica does not follow. That is
about 1% of the threshold transfer at the slicer and is left as it is. The th_dac servo sits 5 to
10 mV above cm_ref (the systematic offset of its OTA); slice-th_dac.md has the transfer that results.
The runs took 24 to 28 CPU seconds each.
