# Ring DAC: bit switches starved at ss_cold

The first DAC steered PMOS unit currents into the tail mirror diode through NMOS switches with their
sources on that diode (0.75 V). At ss_cold the switches had about 0.2 V of overdrive, and the
full-code current came out 10 % below that of the other corners (iring 22.9 against 25.2 uA).

The DAC now uses NMOS units from the ibias diode with the bit switches between the unit sources and
vss, where they see the full 1.71 V of gate drive. The unit currents sum below an NMOS cascode into
a PMOS diode that feeds the tail mirror (the cascode is explained in clock-ring-supply.md). Code 0
keeps a base of 400 units, so the ring never loses its gain (every code oscillates at every
corner), and the LSB is 27 nA into the mirror, 0.14 to 0.15 % of the frequency near 625 MHz.
