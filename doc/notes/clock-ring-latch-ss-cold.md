# Clock: the ring latched at ss_cold, code 340

In the CI run of this round both the lock bench and the lane bench searched the ring code at
ss_cold from codes 0 and 511 (368.9 and 753.9 MHz free running) and measured code 340 next. At code
340 the clock-path deck's operating point put ph0p 0.95 V above ph0n, and the transient held it
there for the whole 40 ns run: no crossing, so both benches stopped with "no rise crossing"
(`build/signoff/crux_ring/spec/lock/ss_cold/free_340`, schematic, KLU, 20 ps). The same ring at
codes 317 to 319 at ss_cold oscillated from its operating point in the ring testbench and in an
earlier lane run.

A four-stage ring with one crossing has no static solution in which every stage is linear, so a DC
state with a full differential on ph0 means a second operating point in which the ring's bias (the
swing loop or the cascoded DAC of the FL-15 revision) sits in another state. A ring that can come up
latched would also stay latched on silicon after power-up, so this is a design fault, not a solver
artefact.

Open: find the second state from an op of ring_osc alone at ss_cold, code 340, with the clock-path
loads, and make the bias unique (a start-up path on the swing loop). The rows lock_range and the
lane rows at ss_cold stay on the pending list until then.
