# Injection: keeping the lock window centred on the free-running frequency

The lock bench measures f0 with inj = 0 and then asks the ring to hold data at 2 f0 (1 +- 1.05 %),
so any shift that injection itself brings moves the lock window off centre and one side fails.
Three such shifts were found and removed (tt, schematic, scratch decks with ideal pulses of 0.4 UI
at the PRBS7 PAM4 middle crossings).

## Mean of the tail current

A pulsed sink on stage 0's tail alone adds its mean current to that stage. A constant current equal
to that mean (3 % of the tail) moved the free-running frequency by -0.6 %, and with 12.5 % of the
tail current in the pulses the ring held -1.05 % but slipped at +1.05 %. v2i now also takes the same
pulse current out of stage 2's tail. Stage 2 sits half an injection period from stage 0, so the two
pulls add while their means cancel: a constant "on" state at inj 10 moved f0 by -0.2 %, against
-0.6 % for a third of that current on stage 0 alone.

## Charge of the steering node

The transistor v2i first dumped the current into vdd between pulses. Its steering node then moved
by 130 mV at every pulse, and the charge of the DAC's drains reached the ring as a current spike of
the wrong sign at the start of each pulse (+6.5 uA against a sink of -8 uA). Even at inj 15 the ring
slipped at -1.05 %. Between pulses the current now flows through a twin of the injection pair into
vdd, so the node keeps its voltage; at inj 15 both sides held.

## Kick of the phase detector

With phase_det sampling ph0 and ph90 directly, its StrongARM samplers kicked the ring at each pulse.
At inj 12 the ring slipped at +1.05 % although it held both sides without phase_det. Smaller input
devices only halved the effect. Each sampler now sits behind a resistor-loaded preamplifier (10 uA),
and ph45 and ph135 carry dummy gates of the same size. At inj 12 both sides then held, 1.18 %.
