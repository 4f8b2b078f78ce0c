# clk_buf: delay depended on the selected phase

## What failed

With all eight phases driven by ideal, equally spaced sinusoids, the delay from the selected
crossing to clk_e should not depend on phase_sel. The first select put a switch in each
pair's tail and gave delays of 785, 809, 820 and 816 ps for phase_sel 0 to 3 at tt (fine 0,
benches/blocks/clk_buf_tb.sp, schematic), a spread of 35 ps, and 22 ps between phase_sel 0 and 4.

## Cause

An unselected pair had its source left floating. The floating node charged to the peak of
its gates less a threshold and the pair then conducted briefly at every peak, into the same
loads as the selected pair. Which phases inject depends on which pair is selected, so the
decision moved with phase_sel.

A second, smaller term came from the polarity swap. Its last NAND took the even path on the
top transistor of the stack for phase_sel 0 to 3 and on the bottom one for 4 to 7, which is
12 ps apart.

## Fix

- The select switches moved into the drains. All pairs share one tail, and an unselected pair
  has no path into the loads.
- The last gate of the swap is a NAND with two half-width stacks in opposite order, so both
  inputs see the same stack position.

The spread over phase_sel is now 3.8 ps at tt and 5.8 ps at ss_cold (same bench). What is left
repeats with the pair index and has not been traced.
