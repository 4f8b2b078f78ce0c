# Lock bench: the slicers as a measured input capacitance

The clock-path deck (benches/clock_path.py) loads each CTLE output with its 30 fF of wire and the
input capacitance of the six slicers, not with the slicers and their th_dacs. Six clocked slicers and
six th_dacs are 474 of the deck's 985 MOSFETs, and the th_dacs' kit resistors alone took 72 s of
subcircuit expansion in every run. A 20 ns piece of the free-running deck at tt (ring code 175, 20 ps
maximum step, KLU, scratch decks in build/h_lock/try_tt_175) cost 66 s of transient analysis with
them, 46 s without them, and 20 s without clk_buf and clk_div as well. Those pieces ran three at a
time on a loaded machine, so they compare with each other only.

## First measurement, by a ramp

We first ramped in_p of one slicer (clock at 625 MHz through two inverters, in_n and the thresholds at
1.2 V) by 100 mV up and then down over 16 clock cycles each, and took the capacitance from the
difference of the two integrated input currents. The kickback charge did not cancel well enough: the
runs gave 1.7 (tt), -5.5 (ss_hot), 8.8 (ss_cold) and 4.2 fF (ff_cold, 100 mV), which no physical
input can give.

## Measurement by a sine

The input now carries a 30 mV sine at 78.125 MHz, an eighth of the clock, on 1.2 V. Kickback that
repeats every clock cycle then falls on the eighth harmonic and above, so the component of the input
current at the sine frequency holds only the clock-averaged capacitance. It is read by a DFT over four
sine periods after the first (scratch script build/h_lock/cin/cin_sine.py, schematic slicer).

| corner | input capacitance (fF) | conductance (uS) |
|---|---|---|
| tt | 3.35 | -0.07 |
| ss_hot | 3.17 | -0.10 |
| ss_cold | 3.34 | -0.08 |
| ff_cold | 3.51 | -0.04 |

Each CTLE output therefore carries 6 x 3.2 to 3.5 fF of slicer input on top of its wire. The value is
taken at a 1.2 V common mode at every corner, while the CTLE output sits at 1.17 to 1.46 V; the
crossed corners have no entry and the deck refuses them.
