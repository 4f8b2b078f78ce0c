# Threshold DAC

## Design

The DAC is two 8-bit R-2R ladders of res_high_po (unit 169/0.35 um, about 160 kohm) driven by CMOS
inverters from vdd and vss. The positive ladder takes the code in offset binary and the negative
ladder its complement. The end leg of the negative ladder returns to vdd instead of vss, which adds
one LSB, so the two outputs are equal at code 0. A shunt between the outputs sets the step. Every
resistor is the same type, so the step follows vdd and not the resistor corner (2.40 to 2.62 mV at
the DAC output over the corners).

The output common mode follows cm_ref, the CTLE's replica of its own output common mode
(afe-ctle-cm-ref.md). The ladders alone put the outputs near 0.6 vdd. A servo senses the mean of the
outputs between two 2R legs and compares it with cm_ref in a 0.5 uA NMOS OTA, whose output drives two
matched PMOS sources (LVT, 12/1 um) into th_p and th_n. cm_ref sees only the OTA gate, so the six
DACs load it with a few fF. The OTA output carries a 1.8 pF MIM to vdd, which keeps the servo well
below the output pole. The injection current is the same on both sides, so it moves the common mode
and not the threshold; a mismatch between the two sources shows as slicer offset, which training
removes. ibias (10 uA) is now used: a 20-unit diode mirrors 0.5 uA into the OTA tail. The OTA's
own PMOS mirror is LVT at 4/2 um, near the injectors' current density, so its diode node sits
within 0.12 V of the OTA output and both input devices see about the same Vds at every corner.

The range bit adds a 4R leg from each output to a NAND driver. At range 0 both legs are high and only
add to the common mode. At range 1 they are driven apart in the direction of the code's sign, which
shifts the threshold by 128 R / 4R = 32 LSB away from zero (30.4 to 30.7 LSB measured, with the
driver resistance). The middle slicers' DACs have range tied to vss. With range 1 a positive code
covers about 31 to 158 steps and a negative code -31 to -159 steps. The low end of that window is
about 75 mV, which is A/3 for A = 225 mV, so training can run on range 0 until the outer code
reaches the rail and then switch to range 1 and drop the code by 31.

MIM caps hold the outputs (72 fF across the pair and 72 fF from each output to vss) against the
slicer's kickback.

| port | direction | level |
|---|---|---|
| code7 ... code0 | in | two's complement, static CMOS |
| range | in | static CMOS, outer slicers only, vss on the middle ones |
| ibias | in | 10 uA from the bias block |
| cm_ref | in | CTLE output common mode, a gate |
| th_p, th_n | out | common mode cm_ref, about 29 kohm a side |

## Results

Schematic, `benches/blocks/th_dac_tb.sp`. The bias block feeds the CTLE and the DAC. A source at
0.9 V common mode behind 50 ohm a side drives rx_term and the CTLE, whose output drives the slicer's
signal pair (with 30 fF of wire and 60 fF for the other slicers and ct_comp a side), so the slicer
sits at the corner's own CTLE common mode and cm_ref comes from the CTLE itself. The slicer is
clocked at 625 MHz. The DAC output comes from an operating point at each of the 256 codes, at range
0 and at range 1. The threshold at the slicer comes from ramps at codes -128, 0 and 127 (range 0) and
-128 and 127 (range 1). The ratio is the threshold at the slicer over the DAC output at that code,
and the step at the slicer is the largest DAC output step times the ratio over the full scale.
Power is the DAC's own supply plus its 10 uA of ibias, at the worst code and range.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| CTLE common mode, cm_ref (V) | 1.289 | 1.114 | 1.175 | 1.454 |
| DAC output common mode minus cm_ref, worst code (mV) | 5.2 | 5.0 | 4.9 | 10.4 |
| DAC output step, mean (mV) | 2.53 | 2.42 | 2.40 | 2.62 |
| DAC output step, max (mV) | 2.53 | 2.43 | 2.41 | 2.63 |
| DAC output step, min (mV) | 2.40 | 2.27 | 2.30 | 2.51 |
| range 1 offset (LSB) | 30.5 | 30.7 | 30.4 | 29.6 |
| threshold ratio, code 127 | 1.038 | 1.011 | 0.990 | 1.086 |
| threshold ratio, code -128 | 1.037 | 1.010 | 0.988 | 1.086 |
| threshold ratio, range 1, code 127 | 1.025 | 0.982 | 0.951 | 1.068 |
| threshold ratio, range 1, code -128 | 1.024 | 0.980 | 0.950 | 1.066 |
| step at the slicer, mean (mV) | 2.62 | 2.44 | 2.38 | 2.85 |
| step at the slicer, max, range 0 (mV) | 2.63 | 2.45 | 2.38 | 2.86 |
| step at the slicer, max, range 1 (mV) | 2.57 | 2.36 | 2.27 | 2.78 |
| threshold at code 127, range 0 (mV) | 332.9 | 310.5 | 302.2 | 361.7 |
| threshold at code -128, range 0 (mV) | -335.3 | -312.6 | -304.0 | -364.7 |
| threshold at code 0 (mV) | -0.12 | -0.03 | -0.01 | -0.01 |
| threshold at code 127, range 1 (mV) | 407.6 | 374.4 | 359.8 | 438.7 |
| threshold at code -128, range 1 (mV) | -409.9 | -376.2 | -361.5 | -440.7 |
| decision memory, worst of the five codes (mV) | 0.66 | 2.44 | 0.85 | 1.19 |
| one LSB to 90% (ns) | 28.6 | 39.7 | 36.2 | 20.3 |
| major carry to within one LSB (ns) | 33.0 | 45.8 | 41.7 | 23.4 |
| power with ibias, worst code (uW) | 65 | 53 | 56 | 81 |
| six DACs at that power (mW) | 0.39 | 0.32 | 0.34 | 0.49 |
| CPU time of the run (s) | 346 | 395 | 478 | 457 |

## Failures met and fixed

- The first cut of this design kept the 80 kohm unit and 200 fF caps. The ladders then drew 14 to
  48 uA depending on the code, and the DAC took 111 uW with ibias at tt, 0.67 mW for six (schematic,
  `th_dac_tb.sp` at tt). Doubling every resistor and shrinking the caps brought it to 65 uW at tt.
- An OTA output on a standard PMOS source ran out of room at ff_cold: the PMOS needed 1.17 V of gate
  drive, the OTA output sat 50 mV above its tail, and the common mode came out 10 mV low at range 0
  and 27 mV low at range 1 (op run at ff_cold). LVT sources need about 0.6 V and leave the OTA in
  saturation.
- With the slicer input driven from an ideal source through 2 kohm and 30 fF a side, as the old
  bench did, the threshold at tt came out 1.12 (code -128) and 1.13 (code 127) of the DAC output,
  and the decision memory at code -128 was 3.7 mV (unit 160 kohm, 7 x 7 um caps). The signal pins on
  30 fF are kicked much harder than the CTLE output is, so that bench overstated the gain. The bench
  now drives the slicer from the CTLE itself, with 60 fF a side for the other slicers and ct_comp.
  The same DAC then read 1.02 to 1.03 and 0.5 mV of memory at tt.
- With 7 x 7 um caps one LSB took 33.9 ns to reach 90% at tt and the major carry 38.5 ns to stay
  within one LSB, too close to 40 ns for the slow corners. The caps are now 6 x 6 um.

## Open items

- At ss_cold the range 1 threshold reaches 359.8 mV (code 127) and -361.5 mV (code -128) against
  the 362 mV that the second channel needs there. The ratio falls from 0.99 at range 0 to 0.95 at
  range 1 at that corner. A larger step does not fit, because ff_cold already reads 2.86 mV a step
  at the slicer (ratio 1.086). A larger range offset does: range legs of 3.5R instead of 4R add about
  5 LSB, or 12 mV at ss_cold, and raise the low end of the range 1 window to about 85 mV. This has
  not been run.
- The major carry (code -1 to 0) stays within one LSB only after 41.7 ns at ss_cold and 45.8 ns at
  ss_hot, against 40 ns; one LSB reaches 90% in 36 to 40 ns at the slow corners. A training step is
  one LSB, but a code that crosses zero (middle slicers) sees the carry. Smaller hold caps (5 x 5 um)
  would cut it by about a fifth at some cost in memory. This has not been run.
- The decision memory at ss_hot is 2.44 mV at one of the range 1 codes (1.19 mV at code -128 with
  range 0), above the 2 mV budget. It is below 1 mV at tt and ss_cold.
- The servo's OTA leaves the output common mode 5 to 10 mV above cm_ref (ctle_tb.sp). Longer
  devices in the OTA would reduce it. The effect on the ratio is about 1%.
- The bias block still delivers 10 uA to each DAC, of which 0.5 uA is used. A 1 uA output would save
  about 100 uW over the six.

## Second attempt

Three changes close the open items on the span, the carry and the memory.

- The range legs are 3R instead of 4R (the second 2R of each leg is now one unit). The range 1
  offset rises from 30 to 39.2 to 40.7 LSB, so the range 1 window now starts near 100 mV at the DAC
  output at tt (code 0). The extra load on the outputs takes 1.5% off the step, which also helps
  ff_cold.
- The hold caps are 5 x 5 um to vss and 4 x 4 um across (were 6 x 6 um). The poly capacitance of
  the ladders, about 6 fF a unit, is as large as the caps, so the caps alone set only part of the
  output pole. With both caps at 6 x 6 um and 3.5R legs the carry took 45.5 ns at ss_hot, and with
  5 x 5 and 4 x 4 um it took 34.5 ns (scratch copy of the testbench, settling only, ss_hot).
- The shunt is split into two halves of l = 44.6 um (one poly head more than the old l = 90) around
  a node that carries a 30 x 30 um MIM to vss. The node sits on the virtual ground of the
  differential mode, so the step and its settling do not change. It holds the common mode.

The memory came from the common mode and not from the DAC's differential output. In a scratch copy
of `th_dac_tb.sp` at ss_hot (range 1, code -128), the DAC's differential output at the flipping
sample differed by 0.13 mV between the up and down ramps, while its common mode differed by
1.5 mV. With ideal sources in place of the DAC, the memory at that code fell from 2.44 to 0.97 mV,
and raising both ideal sources by 3 mV moved the threshold by 2.94 mV. At range 1 the weak device
of the slicer's threshold pair is nearly off, so the threshold follows the common mode of th_p and
th_n one to one, and the slicer's decision-dependent kick into the common mode shows as memory. The
servo corrects it only over a few hundred ns, and the common-mode impedance of the outputs (about
120 kohm a side before the servo acts) is four times the differential one. The cap at the shunt's
middle puts 21 kohm and 1.8 pF on the common mode alone. A 0.3 uA common-mode step into both
outputs at ss_hot (range 1, code -128, scratch deck) moved the common mode by 32 mV after 40 ns and
37 mV at most on main, and by 14 mV after 40 ns and 21 mV at most with the cap. The shift also
clears more slowly (after 400 ns it was 2.8 mV from its start on main and 10.6 mV with the cap),
so a run of equal decisions much longer than the testbench's still sees about half of the old
shift. The same step at ff_cold overshoots
by 1.6 mV on a 12 mV excursion, so the servo stays stable with the cap. The slicer's own part,
0.97 mV at ss_hot with the ideal DAC, is unchanged.

Schematic, `benches/blocks/th_dac_tb.sp` at each corner with the block as committed:

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| threshold at code 127, range 1 (mV) | 422.8 | 389.3 | 372.2 | 455.6 | >= 362 at ss_cold |
| threshold at code -128, range 1 (mV) | -424.8 | -391.4 | -373.9 | -457.7 | |
| same on main (mV) | 407.6 / -409.9 | 374.4 / -376.2 | 359.8 / -361.5 | 438.7 / -440.7 | |
| range 1 offset (LSB) | 40.4 | 40.7 | 40.3 | 39.2 | |
| major carry to within one LSB (ns) | 24.5 | 34.2 | 31.2 | 17.2 | <= 40 |
| same on main (ns) | 33.0 | 45.8 | 41.7 | 23.4 | |
| one LSB to 90% (ns) | 21.7 | 30.5 | 27.8 | 15.1 | |
| decision memory, worst of the five codes (mV) | 0.68 | 1.27 | 1.29 | 0.46 | <= 2 |
| same on main (mV) | 0.66 | 2.44 | 0.85 | 1.19 | |
| step at the slicer, max, range 0 (mV) | 2.59 | 2.43 | 2.35 | 2.81 | <= 3 |
| step at the slicer, max, range 1 (mV) | 2.50 | 2.30 | 2.20 | 2.71 | <= 3 |
| threshold ratio, code 127 and -128 | 1.034, 1.033 | 1.013, 1.012 | 0.987, 0.987 | 1.081, 1.080 | 0.9 to 1.1 |
| threshold ratio, range 1, code 127 and -128 | 1.012, 1.010 | 0.971, 0.970 | 0.936, 0.935 | 1.057, 1.055 | 0.9 to 1.1 |
| threshold at code 127 and -128, range 0 (mV) | 327.6, -330.0 | 307.7, -309.8 | 297.9, -300.3 | 356.0, -358.5 | |
| DAC output common mode minus cm_ref, worst code (mV) | 5.2 | 5.4 | 5.1 | 10.4 | |
| power with ibias, worst code (uW) | 66 | 53 | 57 | 82 | |
| six DACs at that power (mW) | 0.40 | 0.32 | 0.34 | 0.49 | <= 0.6 |

Every figure meets its limit at the four corners, and the port list is unchanged. The span at
range 0 is 4 to 6 mV smaller than on main, because the step is 1.5% smaller and the smaller caps
let more kick through (ratio 0.987 instead of 0.990 at ss_cold). The range 1 ratio at ss_cold fell
from 0.95 to 0.94 for the same reason.

With 3.5R legs the offset was 34.6 LSB and the threshold at ss_cold reached only 363.6 / -365.8 mV
(same testbench, ss_cold, 5 x 5 and 4 x 4 um caps and the split shunt), which left 1.6 mV of
margin, so the legs went to 3R. The eye bench still assumes a 32 LSB offset (`RANGE_OFFSET` in
`benches/eye.py`), which should become 40 with this block. The crossed corners were not run.

## Common-mode servo (CK-5)

The design review found the servo's OTA out of room at ff_cold, code 0. The mirror was a standard
PMOS of 1/2 um, which needed 1.141 V of Vsg there (Vth 1.061 V at this width and -40 C). Its diode
node sat at 0.749 V, so Xota_sense had 67 mV of Vds against 68 mV of Vdsat, while Xota_ref, on the
OTA output at 1.349 V, had 0.667 V. The two input devices then needed 10.4 mV of Vgs apart to carry
the same current, and that is the common-mode error. At tt the Vds were 0.177 and 0.775 V and the
error 5.2 mV. The output common mode raises the threshold pair's gain, so the error also raised the
transfer ratio (1.081 at ff_cold).

The fix puts the mirror at about the current density of the injectors, whose Vsg sets the OTA
output. The mirror is now pfet_01v8_lvt, w = 4, l = 2 (0.25 uA a side). We first tried w = 2,
l = 1 (operating points of the testbench's DC part, every code and range):

| mirror | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pfet_01v8, 1/2 um (landed), worst common-mode error (mV) | 5.2 | 5.4 | 5.1 | 10.4 |
| pfet_01v8_lvt, 2/1 um (mV) | 1.41 | 3.06 | 0.92 | 1.92 |
| pfet_01v8_lvt, 4/2 um (mV) | 0.56 | 2.17 | 0.41 | 0.86 |

With 2/1 um the ss_hot error came from the mirror's own output conductance (133 nS at 0.27 V of
Vds): the injectors' current is smallest at ss_hot (0.31 uA), so the OTA output sits 0.09 V above
the diode node there. The longer mirror halves that conductance. At code 0 with 4/2 um the diode
node and the OTA output read 1.328 and 1.345 V at tt, 1.327 and 1.440 V at ss_hot, 1.033 and
1.064 V at ss_cold and 1.375 and 1.351 V at ff_cold. Xota_sense now has 0.69 V of Vds at ff_cold
(Vdsat 0.063 V).

The same change gives every switching node of the block an estimated wire load (CK-3): 2 fF on
each bit driver's output and inverted code, on the inverted sign bit and the range drivers' outputs,
1 fF on each ladder tap, inside each 2R leg, between the range leg's resistors and inside the
NAND, and 2 fF on the OTA's diode node and tail.

Schematic, `benches/blocks/th_dac_tb.sp` at each corner (run_tb.py, one ngspice process a corner,
two at a time), block as committed with this note:

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| DAC output common mode minus cm_ref, worst of 512 code and range settings (mV) | 0.56 | 2.17 | 0.41 | 0.86 | <= 3 |
| same before (mV) | 5.2 | 5.4 | 5.1 | 10.4 | |
| threshold ratio, code 127 and -128 | 1.022, 1.021 | 1.003, 1.002 | 0.974, 0.972 | 1.052, 1.051 | 0.9 to 1.1 |
| threshold ratio, range 1, code 127 and -128 | 0.998, 0.996 | 0.958, 0.957 | 0.921, 0.920 | 1.031, 1.030 | 0.9 to 1.1 |
| step at the slicer, max, range 0 and range 1 (mV) | 2.56, 2.47 | 2.40, 2.27 | 2.32, 2.17 | 2.74, 2.65 | <= 3 |
| threshold at code 127 and -128, range 1 (mV) | 417.3, -419.1 | 384.2, -386.2 | 366.3, -368.0 | 445.9, -448.0 | >= 362 at ss_cold |
| threshold at code 127 and -128, range 0 (mV) | 324.1, -326.4 | 304.4, -306.7 | 294.0, -295.8 | 346.9, -349.3 | |
| range 1 offset (LSB) | 40.5 | 40.7 | 40.3 | 39.5 | |
| DAC output step, min and max (mV) | 2.39, 2.50 | 2.27, 2.40 | 2.27, 2.38 | 2.50, 2.61 | |
| decision memory, worst of the five codes (mV) | 0.43 | 0.95 | 0.83 | 0.32 | <= 2 |
| one LSB to 90% (ns) | 23.3 | 32.4 | 29.6 | 16.5 | |
| major carry to within one LSB (ns) | 26.0 | 36.0 | 32.9 | 18.5 | <= 40 |
| power with ibias, worst code (uW) | 66 | 53 | 57 | 82 | |
| six DACs at that power (mW) | 0.40 | 0.32 | 0.34 | 0.49 | <= 0.6 |
| CPU time of the run (s) | 211 | 248 | 310 | 310 | |

Every figure meets its limit at the four corners. The ratio fell by 1 to 3% at every corner, most
at ff_cold, because the common mode is now on cm_ref. At range 1 the threshold follows the common
mode one to one, so the ss_cold range 1 threshold fell by 6 mV, to 4.3 mV above the 362 mV that the
second channel needs there, and its ratio to 0.920. The major carry at ss_hot took 36.0 ns against
34.2 ns before, with the wire loads and the new mirror together (not run apart). The crossed corners were not run.

The servo's step response was checked with 0.3 uA pushed into each output at 20 ns (clock stopped,
code 0, range 0, scratch copy of the testbench). At ff_cold the common mode rose by 14.2 mV, peaked
82 ns after the step and undershot its final value by 2.3 mV (old mirror: 15.3 mV, 98 ns, 1.4 mV),
so the loop is a little faster and still well damped. At ss_hot the push nearly cuts the injectors
off (0.31 uA each at rest), and both blocks then hold the common mode 26 to 31 mV high after 800 ns.
That is the servo's range at ss_hot, not its stability, and it is the same as before.

## Transfer ratio in the model bench

The model bench's threshold deck read a DAC-to-slicer ratio of 1.105 at tt and 1.131 at ff_cold
(old block), against 0.94 to 1.08 here. Its slicers were driven from sources through 1 kohm and
30 fF a side, like the first version of this testbench. In the lane each slicer hangs on the CTLE
output with the other five slicers and ct_comp, and the DAC drives only its own slicer's threshold
pair. The deck now gives each slicer a CTLE of its own with that load and ramps the pads.

Threshold deck alone (`runs.threshold_deck`, scratch runner), block of this note:

| deck | codes | corner | dac_ratio | dac_ratio_range | CPU (s) |
|---|---|---|---|---|---|
| sources through 1 kohm (as before) | -80, 0, 80, 40 at range 1 | tt | 1.089 | 1.090 | 65 |
| each slicer on its own CTLE | -80, 0, 80, 40 at range 1 | tt | 1.043 | 1.041 | 81 |
| each slicer on its own CTLE | -128, 0, 127, 127 at range 1 | tt | 1.023 | 0.999 | 100 |
| each slicer on its own CTLE | -80, 0, 80, 40 at range 1 | ff_cold | 1.045 | 1.044 | 89 |
| each slicer on its own CTLE | -128, 0, 127, 127 at range 1 | ff_cold | 1.043 | 1.021 | 77 |

At this testbench's codes the new deck reads 1.023 and 0.999 at tt, where the testbench reads 1.022
and 0.997, and 1.043 and 1.021 at ff_cold against 1.052 and 1.031. The two decks agree within 1%
once both drive the slicer from the CTLE. The remaining 1% at ff_cold was not traced; the decks
still differ in the CTLE's other load (60 fF here, five slicer inputs and ct_comp there) and in
the clock's edges.

At tt the source drive read 4.5% high (1.089 against 1.043), because the slicer's kick moves an
input behind 1 kohm more than the CTLE output. Reading the ramp 20 to 100 ps before the clock edge
instead of at it moved the ratio by 0.2% only. The rest of the gap to this testbench is the code:
the threshold pair's transfer is not linear, so at tt the ratio is 2% higher at +-200 mV than at
full scale, and 4% higher at range 1 near 200 mV than at 418 mV (0.2% and 2% at ff_cold). The
model's keys come from codes near the thresholds that the lane trains to, which is the right place
for them.
