# ctle: DC gain against the outer level

The CTLE budget calls for a DC gain of -2 dB or less, so that the outer level A stays at or below
300 mV. That figure assumed a channel with little DC loss, where A at the pads is about 378 mV.

The project channel (85 mm, 1.08 ohm/mm) loses 5.65 dB at DC. The outer level at the pads is 179 to
223 mV over the corners (eye bench, schematic). A DC gain of -2 dB would put A at 142 to 177 mV,
below the 150 mV floor at ff_cold and with no margin elsewhere.

We therefore set the DC gain from the pads to the CTLE output to about 0 dB (-0.66 dB at ff_cold to
+0.45 dB at ss_cold, .ac run of rx_term and ctle with 150 fF loads). A is then 171 to 244 mV, inside
the 150 to 300 mV window at every corner with at least 20 mV of margin. The upper bound, which is
what the threshold DAC range rests on, keeps 56 mV of margin. The -2 dB budget is not met, and this
stands until the budget is revised for the channel's DC loss.
