# Injection: keeping the lock window centred on the free-running frequency

The lock bench measures f0 with inj = 0 and then asks the ring to hold data at 2 f0 (1 +- 1.05 %),
so any shift that injection itself brings moves the lock window off centre and one side fails.
The first three shifts below were found with ideal pulses of 0.4 UI at the PRBS7 PAM4 middle
crossings (tt, schematic, scratch decks), the last one with ct_comp and pulse_gen in place.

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

With phase_det sampling ph0 and ph90 directly, the ring slipped at +1.05 % at inj 12 although it
held both sides without phase_det, and preamplifiers in front of the samplers made it hold. That
comparison was later found to share the solver bias of clock-lock-bench-f0.md: once the bench read
f0 with the edges running, direct sampling held both sides too (tt, inj 15, 1.45 %), while the
preamplifiers delayed the sampled signal by about 100 ps and cost 20 uA. They were removed. The
samplers keep minimum input devices and no precharge of their drains, and ph45 and ph135 carry
dummy gates of the same size.

## Overlap of the stage 2 switches

With the transistor pulse_gen, whose pulse_n leads pulse_p by about 18 ps, the ring ran 1.4 %
slower with PRBS edges than with a still input even at inj = 0 (tt, 200 UI). v2i's two PMOS
switches on stage 2's side, one on pulse_n and one on pulse_p, were both on for those picoseconds
and joined stage 2's tail to the dump diode at every pulse. The tail switch is now an NMOS on
pulse_p, like its PMOS partner, so the two never conduct together; the shift fell to 1.06 %, and
the rest was found to be the solver (clock-lock-bench-f0.md).
