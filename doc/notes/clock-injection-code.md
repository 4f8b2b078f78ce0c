# Clock: the default injection code

The lane at ss_hot with inj 15 counted 0 errors in 160 symbols but measured 0.0844 UI of DDJ on
clk_e and clk_o, above the 0.08 UI row (schematic, `lane.py --corner ss_hot`, 752 bits, ring code
236, sel 1, fine 0). The lock bench at tt with inj 15 measured 1.536% on the upper side and 2.111% on
the lower, a fitted half width of 1.82% with the window 0.29% below f0 (doc/lock_range.md). Both
say that inj 15 injects more than the 1.1 to 1.3% range the DDJ budget rests on.

Because pulse_gen's width does not yet follow the ring period over the corners
(notes/edge-pulse-gen-tracking.md), no single code can put every corner inside 1.1 to 1.3%. The
range scales with the injected current, so inj 12 gives about 1.46% of half width at tt and, with
the window offset, about 1.17% on the smaller side. ff_cold, whose pulses are the narrowest
(288 ps at pw 3 against 325 ps at tt), is the corner where the smaller side approaches the 1.0%
row. We set inj 12 in benches/defaults.py. Its figures at each corner come from the CI run and are
in the README.
