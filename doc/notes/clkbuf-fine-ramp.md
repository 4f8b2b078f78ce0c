# clk_buf: fine delay ramp

## Design

The fine delay is a current-limited inverter whose output node carries a binary bank of MIM
units (1.05 x 1.05 um) behind transmission gates. A fixed current from ibias (100 uA, ten
units of the 10 uA diode) pulls the node down, so each unit adds C V / I. Only the falling
ramp is delayed. The rising edge is a plain PMOS reset, and a NOR latch behind the even and odd
ramps takes clk_e rising from the even path and clk_e falling from the odd path (clk_o the
other way round). The duty cycle then follows the spacing.

## What failed

- The first ramp had constant-current devices on both edges, with the PMOS source at
  L = 0.18 um. Its output resistance let the pull-up current fall from 110 to 55 uA over the
  ramp, so clk_e duty moved with the fine code (0.49 at fine 0, 0.59 at fine 7, tt).
- With both edges ramped, each ramp had to swing rail to rail within half a period. At ss_hot
  with the whole bank on it did not, the next ramp started below the rail, and the last steps
  shrank to 3.8 ps (1323 and 1327 ps at fine 6 and 7, ss_hot, benches/blocks/clk_buf_tb.sp,
  schematic). Bypass devices and larger switches only moved the problem to 20 ps steps and a
  duty of 0.59.

## Fix

One ramped edge a path and the output latch. The reset edge is fast, so the bank starts
every ramp from vdd, and the latch removes the duty error of both the ramp and the
converters. The set pulses are shorter than half a period by at least the ramp delay, so
the latch inputs never overlap.

## What is left

The steps grow with the code (28 to 43 ps at tt, 38 to 55 ps at ss_cold), because the charge
shared with the current source node at the start of the ramp matters most when the bank is
small. The MIM units vary by -25 to +30 % between the low and high capacitor corners at this
size, which sets most of the spread between ff_cold and ss_cold.
