# clk_buf: converter input common mode

## What failed

The first converters took the ring phases straight onto an LVT NMOS pair with PMOS diode
loads. At ss_hot with the ring at its top common mode (1.6 V, 0.25 Vpp a side) the pair
drains sit near vdd - 0.9 V, below the pair sources, so both devices run in triode and the
comparator never switches. The clk_buf testbench stopped with "an output has no edge" in that
run (benches/blocks/clk_buf_tb.sp, ss_hot, schematic). At tt the same case still switched, but
the duty cycle of clk_e moved to 0.62 against 0.50 at 1.25 V.

## Cause

A pair with diode loads needs its gates no more than about one threshold above the loads.
Diode-connected PMOS in this kit need 0.8 to 1.0 V, so no load sizing keeps the pair in
saturation for a 1.6 V input at 1.71 V supply.

## Fix

Every phase node is coupled into the block through a MIM capacitor (4 x 4 um, 34 fF) onto a
node held by a 66 kohm xhigh_po resistor at the block's own bias diode voltage, filtered by
221 kohm and 133 fF. The converters now see a fixed common mode of one NMOS diode drop whatever
the ring does, and the resistors carry no DC current. The high-pass corner is near 55 MHz, so
each phase leads by about 5 degrees, the same for all eight phases.

With the coupling in place the four corners of the ring's range (0.9 and 1.6 V common mode,
0.25 and 1.0 Vpp) give identical results at every corner, because only the swing reaches the
converters. The load on a phase node is about 6 fF at 625 MHz (small-signal, tt), against the
15 fF allowed.

## Note for benches

The coupling capacitors take the operating point of the first time step. A sinusoid that does
not start at its common mode leaves an offset that decays with the 3 to 4 ns coupling time
constant and skewed the spacing by up to 10 ps at the slow corners. The testbench therefore
starts every phase at its common mode with a 1 ns PWL fade in series with the sine source, and
measures from the tenth period.
