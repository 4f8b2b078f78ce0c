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
settings once KLU and a `.ic` on the ring were combined, so the ring is now started by a 20 uA,
300 ps current pulse into ph0p.
