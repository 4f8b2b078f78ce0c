# Threshold DAC

## Design

The DAC is two 8-bit R-2R ladders of res_high_po (unit 84.5/0.35 um, about 80 kohm) driven by CMOS
inverters from vdd and vss. The positive ladder takes the code in offset binary and the negative
ladder its complement. The end leg of the negative ladder returns to vdd instead of vss, which adds
one LSB, so the two outputs are equal at code 0 and th_p - th_n = code x vdd/128 before scaling.
Pull-up resistors to vdd lift the common mode to 2/3 of vdd, near the CTLE output, and a shunt
between the outputs sets the step. Every resistor is the same type, so the step follows vdd and
not the resistor corner. Dummy drivers put the same driver resistance in the end legs.

MIM caps hold the outputs (200 fF across the pair and 200 fF from each output to vss). Without
them the slicer's threshold pair kicked th_p and th_n by about 150 mV in common mode every clock,
which moved the threshold pair away from the signal pair's operating point (see below). ibias is
terminated by a diode-connected NMOS and is not used; the bias block could drop these outputs and
save 18 uW a DAC.

| port | direction | level |
|---|---|---|
| code7 ... code0 | in | two's complement, static CMOS |
| ibias | in | 10 uA, terminated |
| th_p, th_n | out | common mode 2/3 vdd, output resistance about 16 kohm a side |

## Transfer

The effective threshold at the slicer input is

    threshold = G x code x S

where S is the DAC output step (2.54 mV at tt, proportional to vdd) and G the slicer gain from the
threshold pair to the signal pair. G is 1 for equal common modes and no kickback, but it is not 1
in practice (table below), so training must absorb it. The transfer is monotonic at the DAC output
at every corner (the smallest step is 0.83 of the mean, at the MSB change).

A bench can take the transfer quickly in two parts, as `benches/blocks/th_dac_tb.sp` does. The
DAC output for all 256 codes comes from 256 operating points (a few seconds). G comes from a few
transient ramps with the slicer: at codes -128 and 127 the input ramps through the expected
threshold, first 240 mV wide in 4 mV samples, then 6 mV wide in 0.1 mV samples, up and then down.
The up and down results give the threshold after a run of lows and after a run of highs, and their
difference is the kickback memory of the DAC output.

Schematic, `benches/blocks/th_dac_tb.sp`, one slicer, input common mode 1.2 V through 2 kohm and
30 fF a side:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| DAC output step, mean (mV) | 2.54 | 2.41 | 2.41 | 2.67 |
| common mode (V) | 1.20 | 1.14 | 1.14 | 1.26 |
| slicer gain G | 1.10 | 0.92 | 0.90 | failed |
| step at the slicer input, mean (mV) | 2.80 | 2.21 | 2.18 | failed |
| threshold at code 127 (mV) | 355 | 280 | 277 | failed |
| threshold at code -128 (mV) | -358 | -283 | -279 | failed |
| threshold at code 0 (mV) | -0.25 | -0.22 | -0.18 | failed |
| deviation at code +-64 from the straight line (LSB) | 2.5 | 0.1 | 1.7 | failed |
| memory at code 127 (mV) | -0.15 | -0.15 | -0.05 | failed |
| settling of one LSB to 90% (ns) | 24.9 | 33.3 | 30.5 | not run |
| supply power incl. 18 uW of ibias (uW) | 102 | 82 | 88 | 127 |

At ff_cold the fine ramp at code -128 started above the threshold that the coarse ramp had found,
so the bench stopped with an error and gave no slicer-referred figures there. The DAC-output figures
at ff_cold come from the same run.

## Failures met and fixed

- The first ladder (unit 40 kohm) drew 185 uW. The unit is now 80 kohm.
- A driver resistance of 1.5% of a leg gave a DNL of -0.5 LSB at the MSB change and an offset of
  -0.8 mV at code 0. Wider drivers, doubled legs and driver-matched end legs bring these to -0.17
  LSB and -0.22 mV.
- With caps only across the pair, the threshold pair's common-mode kickback (about 150 mV on 16
  kohm) moved the threshold at code -128 by more than 20 mV. The caps to vss fixed it.

## Open items

- G depends on the common mode of the CTLE output against 2/3 vdd, and on the kickback at the
  signal pins. At ss_cold it read 0.89 with the input at 1.2 V (DAC at 1.14 V) and 1.16 with the
  input at 1.14 V, before the last slicer change. With the input common mode unknown the step and
  span at the slicer input cannot both be held over corners: the step must stay within 2.76 to
  3.0 mV for an 8-bit span of +-350 mV, and vdd alone moves it by +-5%.
- G grows with the code (about 2.5 LSB of bow at +-64), because the signal pins are kicked harder
  than the held DAC outputs at large differential inputs. The transfer stays monotonic.
- The ff_cold slicer-referred run failed (above); the likely cause is a larger gain or memory at
  code -128 than the 3 mV half-width of the fine ramp allows, and it has not been looked into.
- Power is 82 to 127 uW a DAC with the 18 uW of ibias, against 100 uW; without ibias it is 64 to
  109 uW.
- One LSB settles to 90% in about 25 ns, so a training loop must wait two word clocks a step.
