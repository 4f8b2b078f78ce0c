# Clock: the ring latched at ss_cold, code 340

In the CI run of this round both the lock bench and the lane bench searched the ring code at
ss_cold from codes 0 and 511 (368.9 and 753.9 MHz free running) and measured code 340 next. At code
340 the clock-path deck's operating point put ph0p 0.95 V above ph0n, and the transient held it
there for the whole 40 ns run: no crossing, so both benches stopped with "no rise crossing"
(`build/signoff/crux_ring/spec/lock/ss_cold/free_340`, schematic, KLU, 20 ps). The same ring at
codes 317 to 319 at ss_cold oscillated from its operating point in the ring testbench and in an
earlier lane run.

The run's log shows how it got there: with KLU, dynamic gmin, true gmin and source stepping all
failed (singular matrix at the drain of the CTLE replica's tail), and ngspice's transient op, its
last fallback, finished in the latched state. The same deck then gave the balanced operating point
(every ring phase at 1.548 V) in two other ways: as an op-only run with KLU, where source stepping
completed, and as a transient with the sparse solver, where dynamic gmin stepping converged at once
(`/tmp` copies of `free_340.sp`, run by hand after the CI run). So the latched state is reached
through the transient op, as the whole-slice deck's failures at tt and ss_cold were
(notes/clkbuf-ff-cold-op.md), and not from a second stable state that stepping finds.

A ring that can come up latched would stay latched on silicon after power-up, so we still treat it
as a fault to close, not only as a solver choice: the next step is to move the clock-path deck to
the sparse solver, as the slice deck already is, and to run the ring from a supply ramp to see that
no latched state survives a power-up. The rows lock_range and the lane rows at ss_cold stay on the
pending list until then.

## Fix

The clock-path deck (the ring search, the lock trials, the fine table and the threshold ramps) now
takes the sparse solver, as the whole-slice deck already did. On it dynamic gmin stepping converges at
once to the balanced operating point, where KLU's gmin stepping fails and its later fallbacks decide
the state. Run again by hand at ss_cold, code 340 (`build/try/free.py`, schematic, 20 ps): 639.3 MHz
on the sparse solver (40 CPU s), and 641.1 MHz with KLU, whose source stepping completed this time
(47 CPU s). The sparse solver costs no more here.

With it the lock bench at ss_cold (`python3 benches/lock.py --corner ss_cold`) searched code 316
(624.5 MHz) in seven runs and held at zero offset and at +-1.05%: 1.186% above and 2.565% below,
pd_balance 0.143, 34.6 CPU minutes. The lane at ss_cold is in notes/lane-ss-cold.md.

Whether the ring can come up latched from a supply ramp is checked on the ring's own testbench
(notes/clock-ring-supply.md).
