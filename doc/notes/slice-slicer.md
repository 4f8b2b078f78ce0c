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
| in_p, in_n | in | CTLE output, common mode about 1.1 to 1.35 V |
| th_p, th_n | in | th_dac output, common mode 2/3 of vdd |
| clk | in | CMOS, evaluates on the rising edge |
| q, qb | out | CMOS, q high when (in_p - in_n) > (th_p - th_n) |

## Results

Schematic, `benches/blocks/slicer_tb.sp`, input common mode 1.2 V through 2 kohm and 30 fF a side,
th_dac at code 0, clock from a 3/6 um inverter loaded by the three slicers of a bank and a demux
clock input. Resolution is from the clk 50% crossing to the q 50% crossing on alternating +-2 mV
inputs. Kickback is the largest differential disturbance at the slicer pins, with +-2 mV and with
+-100 mV inputs. Offset and hysteresis come from an up ramp and a down ramp in 50 uV steps. Power
is the slicer's own supply at 625 MHz with a decision change every cycle, so it is the worst case.

| figure | tt | ss_hot | ss_cold | ff_cold | budget |
|---|---|---|---|---|---|
| resolution of 2 mV (ps) | 180 | 236 | 271 | 132 | 240 |
| kickback, +-2 mV input (mV) | 3.1 | 3.1 | 2.6 | 2.7 | 5 |
| kickback, +-100 mV input (mV) | 5.7 | 5.6 | 6.9 | 5.3 | 5 |
| offset, with th_dac at code 0 (mV) | -0.25 | -0.23 | -0.20 | -0.23 | |
| hysteresis (mV) | -0.05 | -0.10 | -0.05 | -0.10 | |
| power (uW) | 131 | 125 | 109 | 147 | 100 |

The offset includes the th_dac output at code 0 (-0.22 mV at tt); the latch alone is symmetric to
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

## Open items

- Resolution at ss_cold is 271 ps against 240 ps, and power is 109 to 147 uW against 100 uW.
- The noise estimate sits at the 1 mV budget.
- Kickback with a +-100 mV input is 5.3 to 6.9 mV against 5 mV. It is one slicer; the three of a
  bank kick the CTLE output together.
- The common mode range 1.0 to 1.4 V was not swept; the figures above are at 1.2 V.
