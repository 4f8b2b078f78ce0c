# Ring tuning: why the loads follow a swing replica

## Resistor loads do not tune

The first ring used res_high_po loads, four stages with 30 fF on each phase (tt, schematic, scratch
deck). Sweeping the tail current from 60 to 160 uA moved the frequency only from 1297 to 1523 MHz,
17 %, while the swing grew from 0.06 to 0.41 Vpp. A CML stage with a fixed load resistor delays by
its RC whatever the current, so a tail-current DAC cannot cover the corners this way.

## PMOS loads need their gate set

PMOS loads make the delay follow the current, but their gate has to be set. A diode-connected bias
fed by a fixed fraction of the tail current (no loop) gave a full-code frequency of 765 to 977 MHz
over the four corners and a swing of 0.25 to 0.69 Vpp, because the PMOS overdrive at a given current
moves with the corner. The swing at ss_hot sat on the 0.25 Vpp limit.

## Fix

A quarter-size half stage carries its full tail current, and an amplifier sets the load gate so
that this replica drops 0.58 vdd (the swing reference from an xhigh_po divider). The swing is then
held near 0.5 Vpp and the frequency follows the tail current almost in proportion. With the ring's
real neighbours the full-code frequency is 765 MHz (ff_cold) to 885 MHz (ss_hot), and the swing
0.40 to 0.70 Vpp (scratch sweep, all four corners). The swing reference scales with vdd, so the
larger supply at ff_cold also brings a larger swing, which slows that corner and narrows the spread.

The swing reference is now a fixed drop from ibias through a resistor, not a share of vdd, so the
full-code figures above belong to the divider version (clock-ring-supply.md).
