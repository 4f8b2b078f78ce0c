# Slicer

## Design

The slicer is a StrongARM latch with two matched input pairs on one clocked tail. The signal pair
(in_p, in_n) and the threshold pair (th_n, th_p) drain into the same internal nodes, so the latch
compares (in_p - in_n) with (th_p - th_n). The pairs are the same low-threshold device (3/0.15 um),
which keeps the overdrive up at ss_cold and gives about 6 fF of input capacitance a side. The
regeneration nodes and the internal nodes are reset and equalised while clk is low.

Each regeneration node drives only one inverter. Those inverters set q and qb through separate
pull-down and pull-up drivers, and long-channel keepers hold the decision while clk is low, so q and
qb stay valid for the demux through the reset phase.

| port | direction | level |
|---|---|---|
| in_p, in_n | in | CTLE output, common mode 1.11 to 1.45 V |
| th_p, th_n | in | th_dac output, common mode cm_ref (the CTLE output common mode) |
| clk | in | CMOS, evaluates on the rising edge |
| q, qb | out | CMOS, q high when (in_p - in_n) > (th_p - th_n) |

## Results

Schematic, `benches/blocks/slicer_tb.sp`. The input common mode is the corner's CTLE output common
mode, read from cm_ref of a CTLE biased from the bias block with its input at 0.9 V; the input comes
from there through 2 kohm and 30 fF a side. The th_dac is at code 0 on the same cm_ref (the version
with 7 x 7 um hold caps; the landed one has 6 x 6 um). The clock comes from a 3/6 um inverter loaded
by the three slicers of a bank and a demux clock input. Resolution is from the clk 50% crossing to the
q 50% crossing on alternating +-2 mV inputs. Kickback is the largest differential disturbance at the
slicer pins, with +-2 mV and with +-100 mV inputs. Offset and hysteresis come from an up ramp and a
down ramp in 50 uV steps. Power is the slicer's own supply at 625 MHz with a decision change every
cycle, so it is the worst case. The transient runs at a 2 ps maximum step.

| figure | tt | ss_hot | ss_cold | ff_cold | budget |
|---|---|---|---|---|---|
| input common mode (V) | 1.289 | 1.114 | 1.175 | 1.454 | |
| resolution of 2 mV (ps) | 179 | 241 | 277 | 130 | 240 |
| kickback, +-2 mV input (mV) | 2.9 | 3.2 | 2.4 | 2.4 | 7 |
| kickback, +-100 mV input (mV) | 5.7 | 5.2 | 6.3 | 5.5 | 7 |
| offset, with th_dac at code 0 (mV) | -0.08 | -0.10 | -0.08 | -0.03 | |
| hysteresis (mV) | -0.10 | -0.15 | -0.10 | -0.10 | 2 |
| power (uW) | 133 | 124 | 109 | 150 | 100 |
| CPU time of the run (s) | 270 | 219 | 250 | 296 | |

Hysteresis at large codes, where the DAC outputs are far apart, is measured in th_dac_tb.sp
(slice-th_dac.md).

The offset includes the th_dac output at code 0 (-0.07 mV at tt); the latch alone is symmetric to
within the 50 uV step of the ramp.

The input-referred noise was estimated by hand, not simulated. During integration four devices
(two pairs) add current noise, so the variance is about 8kT(gamma)/(gm T) with gm near 0.5 mS a
device and an integration time T of about 60 ps at tt. That gives 0.9 mV rms for gamma = 2/3 and
1.05 mV rms for gamma = 1, at the 1 mV budget, and the latch adds a little more. The threshold pair
doubles the noise power over a single-pair slicer.

## Failures met and fixed

- A NAND latch wired straight to the regeneration nodes loaded them according to the state it
  held. The slicer then repeated its last decision for +-2 mV inputs (hysteresis above 2 mV). The
  latch now sits behind one inverter on each node, and the measured hysteresis is under 0.1 mV.
- With reset devices of 0.42 um on the regeneration nodes the nodes did not reach vdd before the
  next edge at ss_hot (22 mV apart), which again gave memory. The resets are 0.84 um and an
  equaliser shorts the two nodes during reset.
- The first cut resolved 2 mV in 373 ps at ss_hot. A larger tail, low-threshold latch and driver
  NMOS, and set inverters skewed to switch early brought it to 236 ps.
- With an ideal threshold source of 10 kohm and 100 fF, the threshold pair's kickback was still
  present at the next sample and showed as 0.7 to 1.5 mV of hysteresis. The th_dac now holds its
  outputs with MIM caps, and the hysteresis is under 0.1 mV.
- The design review reports about 8 mV of decision memory in the lane at tt, with the threshold
  pairs at 2/3 vdd and the signal pairs at the CTLE output common mode. The lane has not been rerun.
  With the DAC common mode taken from cm_ref the slicer needed no change in the block runs:
  hysteresis is 0.15 mV or less at every corner's own common mode (table above), and the memory at
  codes -128 and 127 is in slice-th_dac.md.

## Open items

- Resolution at ss_cold is 277 ps and at ss_hot 241 ps against 240 ps, and power is 109 to 150 uW
  against 100 uW.
- The noise estimate sits at the 1 mV budget.
- Kickback is one slicer; the three of a bank kick the CTLE output together.
- The runs above used th_dac with 7 x 7 um hold caps. They have not been repeated with the landed
  6 x 6 um caps.
