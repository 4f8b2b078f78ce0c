# Lock bench: free-running frequency read with the edge path running

With ct_comp and pulse_gen in the lock bench, the ring held -1.05 % and -2 % but slipped at 0 and
+0.5 % (tt, inj 15, 10 ps time steps): the lock window sat about 1.5 % below the f0 that the bench
had measured with a still input. Rerunning the same decks with smaller steps showed the cause. With a
still input the ring read 630.7, 625.3, 623.3 and 622.4 MHz at 10, 5, 3 and 2 ps steps; with PRBS
edges running (inj 0, data 0.6 % below 2 f0) it read 623.6, 622.3, 621.8 and 621.5 MHz. With the
edge path quiet, the solver takes long steps on the ring, and the ring reads fast by an amount that
falls with the step; edges elsewhere force short steps. At 2 ps the two agree within 0.14 %.

Rather than run every trial at 2 ps (five times the CPU), the bench now measures f0 and runs its
code search with inj = 0 and the same PRBS7 edges running at 3 % below the baud, so the ring sees the
same solver as in its lock trials and the edge path cannot pull it. The lock window then centred:
at tt and inj 15 both sides held, range_pct 1.44 %, against a lost +0.5 % before.

The same deck also failed to start (time step too small at 1e-22 s) under the project's ngspice
settings once KLU and a `.ic` on the ring were combined, and the ring was then started by a 20 uA,
300 ps current pulse into ph0p. That ideal source on a ring node broke the kit-only rule (FL-11).
The clock-path deck (benches/clock_path.py) has no `.ic` and no source on the ring, and the ring
leaves its operating point by itself: every free-running run of the searches at tt, ss_cold and
ff_cold, codes 0 to 511, oscillated from 22 ns on (build/h_lock/final, inj 15).

The clock-path deck keeps the edges running in its free-running runs, now at a 20 ps maximum step
with KLU. Its reading still scatters: at tt, code 200 read 624.75 MHz from 22 ns and 626.39 MHz from
30 ns of the same run, and code 201 read 628.77 MHz (least-squares fits of the crossings of
build/h_lock/final/tt_inj15). The ring moves by 8 to 35 ps from period to period under the edge
path's kicks, and its swing loop is still settling at 22 ns. The scatter, about 0.3 %, moves the
lock window off centre, which the three-phase fit of the range takes out
(clock-lock-bench-range.md).
