Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases through it and reported the faults below with their failing cases. No
circuit was simulated in the reviews. Each fault was fixed in the plan before the blocks were
designed, and no requirement was eased. The last column names the test or run that covers the
fault now, or says plainly that it comes with a later part and is not covered yet.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - Once the ring is injection-locked, clk_word equals the reference, so a count over 1024 words
       reads 1024 for any ring code inside the lock range. Centring with injection on stops at the
       lock edge, RUN cannot see drift, and LOCK passes a ring 0.25% off that later slips.
     - breaks the DDJ row and the lane in operation
     - FREQ runs with injection off, to one count (0.1%). LOCK needs 1024 +- 1 for four windows and
       the checker locked. LOCK and RUN track phase_det, one LSB a window.
     - The lane bench finds its ring code with injection off (bisection on the free-running
       frequency). The logic cases come with the logic and are not covered yet.
   * - DR-2
     - Every middle crossing injects, and inner-to-outer transitions cross zero a quarter of an
       edge early or late. At a lock range of exactly 1% the DDJ is 0.06 to 0.11 UI for edges of
       0.6 to 1 UI, and with a fixed injection current the range and DDJ grow at ff_cold.
     - breaks the DDJ row, worst at ff_cold
     - I_inj is mirrored from the ring's tail current, the range is held at 1.1 to 1.2%, CTLE edges
       are at most 0.35 UI (10-90%), and symmetric-transition gating is the recorded second
       attempt.
     - lane ddj_ui and lock range_pct at every corner.
   * - DR-3
     - The sampling instant trails the data edge by 0.45 ns at ff_cold and 0.77 ns at ss_hot, a
       0.4 UI spread, so no single code centres it.
     - breaks the margin row and the lane at ss_hot or ff_cold
     - A PHASE state sweeps phase_sel and a 3-bit fine delay of at least 0.25 UI.
     - The lane bench measures the clock against the eye centre in its training run at its own
       corner and sets phase_sel and fine. The PHASE state comes with the logic.
   * - DR-4
     - The margin budget did not add up: with slow edges the worst PAM4 eye is 0.47 UI, and a
       50 mVppd eye leaves too little for threshold error and noise.
     - breaks the margin row at every corner
     - CTLE edges at most 0.35 UI so the worst eye is at least 0.62 UI, an 80 mVppd eye target at
       ss, separate p and n converters for the two banks.
     - eye worst_mv at every corner. The margin row comes with the model and is not covered yet.
   * - DR-5
     - Training walks the upper slicer to the outer level. At 0 dB CTLE gain the outer level is
       378 mV and with offset exceeds the DAC's span, so training fails at every corner.
     - breaks the lane at every corner
     - The CTLE's outer level is held at 150 to 300 mV, and the th_dac span is at least the
       largest outer level plus 50 mV.
     - The eye bench prints the outer level at every corner. The DAC span is reported from the
       th_dac block run. The logic case at the span limit comes with the logic.
   * - DR-6
     - Walking threshold codes from zero at one step a word clock costs 105 to 220 CPU minutes for
       30 mismatch samples.
     - costs CI time
     - Codes preset from the bench's own block run, the residue walked at the slicer rate.
     - Comes with the threshold bench, not built yet.
   * - DR-7
     - From a start phase near 0.5 UI the ring needs 85 to 108 symbols to settle, so 100 settling
       symbols would count acquisition as DDJ.
     - breaks the DDJ row at a random corner
     - 200 settling symbols, and the lane fails unless the ring phase at symbol 200 is within
       0.02 UI of its mean over the counted window.
     - The lane bench at every corner, and tests/test_measure_clock.py for the settling check.
   * - DR-8
     - A point beyond the true lock edge first slips only after 142 UI, so short bisection trials
       read a true 0.8% range as 1.0%.
     - the lock row can pass on a failed circuit
     - CI holds the ring at +-1.05% for 150 UI plus three pattern periods, both sides must hold,
       and the range comes from the locked phase. The long bisection is a make target.
     - The lock bench at every corner, and the weakened-injection trial recorded in
       doc/lock_range.md.
   * - DR-9
     - Ring code 0 stops a CML ring, and with it clk_word, the register port and the sequencer.
     - breaks the lane until reset
     - Every code oscillates (DAC base current), the code is clamped, reset loads a mid code, and
       a watchdog on ref_clk restarts the sequencer.
     - make ring-sweep at ss_cold (doc/ring_sweep.md). The clamp and watchdog come with the logic.
   * - DR-10
     - During FREQ the ring may run well above 625 MHz at ff_cold while the logic was timed at
       78.125 MHz.
     - breaks the logic during bring-up at ff
     - The ring is at most 1.1 GHz at ff_cold at full code, and the flow times the logic at that
       rate.
     - make ring-sweep at ff_cold (doc/ring_sweep.md). The flow comes later.
   * - DR-11
     - A ring table taken from another netlist than the lane's may start the lane outside the lock
       range.
     - breaks the lane after layout
     - Block runs use the lane's own netlist at its own corner.
     - The lane bench runs its searches on $SIGNOFF_NETLIST at its corner.
