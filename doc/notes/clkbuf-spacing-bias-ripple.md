# clk_buf: even-to-odd spacing skewed by the bias line

## What failed

The first complete block gave an even-to-odd spacing of 809 ps for phase_sel 0 and 791 ps for
phase_sel 4 at tt (benches/blocks/clk_buf_tb.sp, schematic). At fine 7 it was 836 and 763 ps,
outside 800 +- 16 ps. Swapping the inputs of the clk_fix converter flipped the sign.

## Cause

The fixed path had a dummy ramp stage to match the clk_e delay. Its current source kicks the
shared ibias line through its gate-drain capacitance once a period, at the ph0 edges only.
The even and odd ramps run half a period apart, so the same ripple reached them at different
points of their ramps. A 13 pF decoupling capacitor on the line brought the spacing back to
800.2 ps, which confirmed the path.

## Fix

The fixed path lost its ramp (and its swap gates). The even and odd ramps kick the line half a
period apart and cancel. A 133 fF MIM capacitor stays on the line. The spacing is now within
2 ps of 800 ps at phase_sel 0 for every fine code and corner. As a result clk_fix leads clk_e
(phase_sel 0, fine 0) by about 410 ps at tt instead of matching it.
