# v2i: charge per pulse against inj/16 of the ring reference

The v2i testbench (`benches/blocks/v2i_tb.sp`) places two injectors, at inj 15 and inj 4, each on a
real ring_osc at code 190 with the bias block, clk_buf loads and pulse_gen's starving diode on
iring_pg. Both take the same six pulses of 320 ps at half height from a 500 ohm source. Sense
sources on iring, ph0p, ph0n and tail2 give the currents. The charge of a pulse is integrated over
one ring period around it, less the idle current, and compared with inj/16 of the measured iring
current times the pulse width at half height. A last pulse of 3.2 ns gives the settled current. The code is fixed, so the ring runs at 428 to
694 MHz over the crossed corners, and the window follows the measured period.
charge_error_pct is the worst magnitude over both codes and both sides (stage 0 through ph0p and
ph0n, stage 2 through tail2).

## Result at the crossed corners

Schematic, `make crossed-corners` recipe run into build/h_crossed/run (doc/crossed_corners.md of
that run), with ring_osc.sp as it stood at 11:18. Errors are in percent of the wanted charge.

| corner | ring (MHz) | iring (uA) | stage 0, inj 15 | stage 2, inj 15 | stage 0, inj 4 | stage 2, inj 4 | settled current, worst |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | 514 | 6.29 | -6.7 | +65.9 | +8.5 | +270 | +10.9 |
| ff_hot_lv | 692 | 7.21 | -9.0 | +29.5 | +0.8 | +102 | -3.8 |
| ss_lowrc | 694 | 7.14 | -12.9 | +42.2 | -11.5 | +155 | -5.9 |
| ff_highrc | 428 | 6.29 | -10.6 | +53.9 | +20.6 | +197 | -8.8 |

The 15 % of the locked v2i row is missed at every corner, by the stage 2 side above all. At tt
(run `python3 run_tb.py v2i_tb.sp --corner tt` into build/h_crossed/dev_v2i_tt, with the first
pulse at 28 ns, an earlier revision of the same testbench) the stage 2 side read +51 % at inj 15 and
+195 % at inj 4, and the stage 0 side +1.6 % and +10.6 %.

## Cause

- The stage 2 side carries 0.6 to 1.4 fC a pulse more than the DAC current gives, nearly the same
  at both codes, so the excess does not scale with inj. At inj 4 it is one to 2.7 times the wanted
  charge.
- The settled current during the long pulse is within 11 % of inj/16 iring on both sides, so the
  mirrors and the DAC are not the cause. The excess comes from switching.
- Between pulses ko idles above tail2, by 0.36 V at ss_cold_hv (1.17 V against 0.81 V) and by
  0.06 V at ff_hot_lv. The PMOS xon, whose body is at vdd, holds ko well above the dump diode kd
  (0.83 V at ss_cold_hv). When xop closes, ko's capacitance discharges into tail2. The excess
  follows that step (1.3 fC at ss_cold_hv, 0.6 fC at ff_hot_lv), but the part left where the step
  is small must come from xop's own channel charge and gate coupling. The two were not separated
  by a run.
- The stage 0 side stays within 13 % at inj 15 and reaches +21 % at inj 4 (ff_highrc). Its figure
  moved from -3.9 % to +10.6 % at inj 4 and tt between two revisions of the testbench and the ring,
  so it carries an uncertainty of that order at 0.5 fC.

## Fix

Not applied here, since v2i is outside this work. ko should idle at tail2's voltage, for example
with a dump that replicates the stage tail node and an NMOS in place of xon, or the charge should
be cancelled by a half-size dummy switch on tail2 driven by pulse_n. The testbench reruns the
check in about 75 CPU seconds a corner.
