# ctle: peaking and the edge figure

## Over-peaking

With Rs = 2 kohm, Cs of 160 fF and more (zero below 500 MHz) over-equalised the project channel.
These runs used 15 fF capacitors in place of the slicers.
The channel loses 5.65 dB at DC but only 7.0 dB at 625 MHz, so the pads already show a fast edge
with a small slow tail. At tt, Cs = 240 fF gave a worst eye of 94 mV against 119 mV at 72 fF, and
the overshoot after each transition opened a separate narrow eye 0.7 UI ahead of the real one. At
ss_hot with 200 fF that narrow eye was the tallest, so the best common sampling delay landed on it.

A second, low-frequency zero (part of Rs bypassed by 1.25 to 4 pF) was tried to flatten the
channel's tail. It lowered the worst eye by 15 to 20 mV at tt and ss_hot, so it was dropped.

The chosen Cs is a 6 um x 6 um MIM capacitor (about 75 fF). Together with the junction capacitance
of the tails at the sources it cancels the output pole, and the eye stays 0.89 to 0.90 UI wide
with no separate overshoot eye at any corner.

## Edge figure

Pairing every 10% crossing with the next 90% crossing of the median outer levels counted slow
multi-symbol climbs (-3 to +1 to +3) as single edges of 1.1 to 7 UI, and the median came out near
0.62 UI while the real one-symbol swings took 0.15 UI. The eye bench therefore times only
one-symbol swings between -3 and +3, from the sampling instant of the symbol before, and fails if
such a swing does not reach 90% within 1.5 UI. It prints the slowest of them.
