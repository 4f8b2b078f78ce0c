# Phase detector: sampling instant

The samplers must decide where stage 0 crosses when the data rate equals the ring's free-running
rate, so that early is balanced there. The first clock was three small inverters after pulse_n,
about 70 ps after the pulse start. With the transistor edge path the ring's ph0 crossing falls about
100 ps after the pulse start at +1.05 % and 67 ps before it at -1.05 % (tt, inj 15, mean over 110 ns
of pulses), and with preamplifiers in front of the samplers (since removed) the decision sat where
early averaged 0.476 and 0.470 on the two sides.

The samplers now take the ring phases directly and their clock is two inverters after pulse_p.
In the lock bench at tt (inj 15, schematic) early averages 0.80 at +1.05 % and 0.16 at -1.05 %, so
the balance lies within about 0.1 % of the free-running frequency there. The sign holds at every
corner (see lock_range.md), but the balance point moves with the pulse path's delay over the
corners; a delay that follows the pulse path is left open.

The samplers have since moved off pulse_p. They are clocked by pulse_gen's centre tap through a
trim delay, decide about three ring stages after the pulse centre, and take stage 3 and stage 5
(stage 1 crossed) (clock-phase-det-trim.md). early keeps its sign: high when the pulse centre
comes before the stage 0 crossing.
