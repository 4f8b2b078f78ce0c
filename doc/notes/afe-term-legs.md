# rx_term: parallel termination legs

## What failed

The first termination used one `sky130_fd_pr__res_high_po_5p73` instance a side with `m=4`, each
leg sized to 200 ohm so that four in parallel make 50 ohm. A DC run (1.0 V and 0.8 V forced on the
pads) read 400 ohm differential at tt instead of 100 ohm.

## Cause

ngspice passes `m` to the kit's MOSFET wrappers, but the fixed-width resistor wrapper calls the
scalable `sky130_fd_pr__res_high_po` subcircuit one level further down, and the multiplier is lost
there. The instance simulated as a single 200 ohm leg.

## Fix

Each side is now four separate instances at l = 2.25 um. A leg is 58.8 ohm of poly heads plus
56.6 ohm/um of body at 5.73 um width, so the length was set with the heads counted. The same DC
run gives:

| corner | differential resistance |
|---|---|
| tt | 100.1 ohm |
| ss_hot | 118.3 ohm |
| ss_cold | 111.1 ohm |
| ff_cold | 84.4 ohm |

Note that `m` must not be used on the kit's resistors or MIM capacitors anywhere in the design.
