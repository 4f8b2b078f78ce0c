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
     - The logic bench's lock_no_injection case (inj = 0 and the ring 0.25% off in LOCK must end in
       FAIL with the LOCK code) and its drift case. The lane takes its ring code from FREQ run by
       the logic on the model with injection off.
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
     - The PHASE state in the logic (phase_search) sets phase_sel and fine in every bring_up case
       and in edge_start; the model bench prints the phase error with the default codes and
       after PHASE (phase_err_default_ui, phase_err_phase_ui), and the lane runs on those codes.
   * - DR-4
     - The margin budget did not add up: with slow edges the worst PAM4 eye is 0.47 UI, and a
       50 mVppd eye leaves too little for threshold error and noise.
     - breaks the margin row at every corner
     - CTLE edges at most 0.35 UI so the worst eye is at least 0.62 UI, an 80 mVppd eye target at
       ss, separate p and n converters for the two banks.
     - eye worst_mv at every corner, and the model bench's margin_ui (model_margin) at every
       corner.
   * - DR-5
     - Training walks the upper slicer to the outer level. At 0 dB CTLE gain the outer level is
       378 mV and with offset exceeds the DAC's span, so training fails at every corner.
     - breaks the lane at every corner
     - The CTLE's outer level is held at 150 to 300 mV, and the th_dac span is at least the
       largest outer level plus 50 mV.
     - The eye bench prints the outer level at every corner, the model bench prints the upper
       code's excursion against the DAC span (dac_excursion_pct), and the logic bench's span_limit
       case trains with the outer level 50 mV inside the span with the range bits on.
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
     - The lock bench at every corner. The weakened-injection trial and the long bisection
       (make lock-bisect) have not been recorded yet and are pending.
   * - DR-9
     - Ring code 0 stops a CML ring, and with it clk_word, the register port and the sequencer.
     - breaks the lane until reset
     - Every code oscillates (DAC base current), the code is clamped, reset loads a mid code, and
       a watchdog on ref_clk restarts the sequencer.
     - The lane's ring search starts every corner at code 0 and 511. The full sweep at ss_cold
       (make ring-sweep) has not been recorded yet and is pending. The clamp and watchdog come with
       the logic.
   * - DR-10
     - During FREQ the ring may run well above 625 MHz at ff_cold while the logic was timed at
       78.125 MHz.
     - breaks the logic during bring-up at ff
     - The ring is at most 1.1 GHz at ff_cold at full code, and the flow times the logic at that
       rate.
     - The lane's ring search reads code 511 at every corner. make ring-sweep at ff_cold has not
       been recorded yet and is pending. The flow comes later.
   * - DR-11
     - A ring table taken from another netlist than the lane's may start the lane outside the lock
       range.
     - breaks the lane after layout
     - Block runs use the lane's own netlist at its own corner.
     - The lane bench runs its searches on $SIGNOFF_NETLIST at its corner.

Review of the fixed-phase clock and the demultiplexer hand-off
--------------------------------------------------------------

Wiring the plan's ports exposed two gaps: clk_div takes a CMOS clock while the ring's phases are
CML, and the bias distribution was not sized. The change (a third converter in clk_buf giving
clk_fix, an ibias port on clk_buf, 10 uA into each of eleven ibias ports) was reviewed before the
blocks were designed, and the demultiplexer fix that the first round asked for was reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - CR-1
     - Both banks' demultiplexers captured on one fixed clk_fix edge. The even and odd slicer
       outputs change 0.8 ns apart, so one bank's change can land on the capture edge at some
       corner (ss_hot, eye centre 0.24 ns after ph0), and the eye-centred code then gives errors.
     - high
     - demux14 no longer uses the bank clock. A first flop retimes the slicer outputs onto clk_fix,
       rising or falling by the static bit edge, chosen half a bank period from the data change.
     - The lane bench measures the even data change against clk_fix in its training run and sets
       edge_e and edge_o. benches/blocks/demux14_tb.sp measures the bad zones.
   * - CR-2
     - The model has no demultiplexer, so it would score a code whose symbol pairs come out
       swapped as error-free and hand it to the lane.
     - high
     - Fixed by CR-1's retiming in the circuit. The model must carry the same edge rule.
     - The lane's decoder tries both bank orders. The model part comes with the model and is not
       covered yet.
   * - CR-3
     - The bias block takes 0.302 mW at ff_cold with the 50 uA reference and eleven 10 uA outputs.
     - low (energy stretch row only)
     - None in the block. The figure is reported at every corner.
     - benches/blocks/bias_tb.sp (0.295 mW at tt, 0.310 mW at ff_cold).
   * - CR-4
     - A third converter pushes clk_buf past 1.0 mW and the slice past 10 mW, about 4.06 pJ/bit.
     - low (energy stretch row)
     - None. The lane reports the energy per bit from its supply current at every corner.
     - lane energy_pj_bit.
   * - CR-5
     - With one retiming edge per bank, half of the codes put the odd bank a clk_fix cycle behind
       the even bank, so the 32-bit word holds reversed pairs and the checker never locks.
     - high
     - A pair-order bit in deser12 from the same table as edge. Until the logic exists, the lane
       decoder tries both bank orders and word lags.
     - deser12's pair-order bit from phase_table (tests/cases/deser12_tb.sv and every logic bench
       case that reaches RUN); measure/errors.py bank_errors still tries both orders in the lane.
   * - CR-6
     - A PHASE sweep that sees the reversed half as errors cuts the error-free window at the
       boundary and centres up to 0.125 UI off.
     - high
     - As CR-5, with the checker relocking after each step.
     - phase_search restarts the checker at each code (bring_up and edge_start cases, and the
       unit bench tests/cases/phase_search_tb.sv).
   * - CR-7
     - The stage after the retiming flop changed with the edge choice, racing the divider clocks.
     - high
     - A hand-off flop on clk_fix rising follows the retiming flop for both choices. The shift
       register runs on clk_fix falling and the word loads on clk4 falling.
     - benches/blocks/demux14_tb.sp at tt and ss_hot.
   * - CR-8
     - Choosing the edge from where clk_e sits, not from where the data changes, picks the worse
       edge for a third of the codes at ss_hot.
     - high
     - The lane bench measures the therm_dec output's change against clk_fix.
     - The lane bench at every corner.
   * - CR-9
     - A table of edge against phase code from one corner fails at another, and one RTL netlist
       cannot hold a table per corner.
     - medium
     - One table for all corners in the logic, or a measured choice.
     - rtl/phase_table.sv, one table, tested against the corners' hand-off in
       tests/test_rtl_phase_table.py; every bring_up case checks the demux capture margin at the
       trained code on its corner's file.
   * - CR-10
     - The block budgets were not updated for the change: clk_buf about 1.3 mW, bias 0.30 mW.
     - low (energy stretch row)
     - Budgets reported as measured.
     - benches/blocks/clk_buf_tb.sp and bias_tb.sp, lane energy_pj_bit.

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - SR-1
     - phase_det samples the pulse itself while the ring sees it later through v2i. A 40 ps
       difference makes the RUN loop balance 0.05 UI from the zero-offset lock phase, and the
       loop walks the ring 0.36% off (0.93% at 120 ps), close to the lock edge.
     - high
     - After FREQ, hold the centred code with injection on and trim phase_det's sampling delay
       until it balances, then track. The lock bench is to measure the untrimmed offset for the
       model.
     - The logic bench's detector_offset case (phase_det 120 ps early at pdtrim 0, trained off its
       rail, zero errors). The transistor phase_det still decides wrongly at ss_cold (FL-3,
       pending), and the model bench's phase_det figures agree with the model's rule for only part
       of the pulses (notes/model-bench.md).
   * - SR-2
     - A pause in the data during RUN leaves phase_det on its last bit, so the loop steps the ring
       code one way every window until it leaves the lock range, and nothing brings it back.
     - high
     - Hold the ring code in a window without enough middle transitions. In RUN, re-centre with
       injection off when the reference count leaves 1024 +- 1.
     - Replaced by CP-1. The logic bench's pause (40 us without data in RUN) and drift cases.
   * - SR-3
     - With 45 mV of slicer offset a middle slicer misreads inner symbols, the checker never locks
       and LOCK times out before TRAIN can remove the offset.
     - high
     - Before checker lock, centre each middle slicer where its ones density is one half and use
       that code as zero in LOCK and PHASE. A logic case with 50 mV of offset.
     - Replaced by CP-2. The logic bench's slicer_offset and slicer_offset_fast cases (50 mV on the
       middle slicers, the data 0.1% fast and the ring one count low).
   * - SR-4
     - Phase and thresholds are frozen in RUN, so a part trained at -40 C that warms to 125 C
       moves its sampling point and thresholds past their margins.
     - medium
     - Track phase and thresholds in RUN with a monitor slicer. Runs that train at one end of the
       temperature range and count errors at the other.
     - The threshold half: thr_adapt tracks in RUN when thr_track_en is set (ctrl_live case), but
       its walk misreads about 0.8% of the symbols on live data (notes/logic-review-fixes.md), so
       it is off by default. `make params-sr4` trains on the model at ss_cold and runs at ss_hot
       and the reverse (notes/model-temperature.md). The phase half and a monitor slicer stay open
       (signoff/pending).
   * - SR-5
     - phase_sel and fine move the slicer outputs through a whole bank period against a fixed
       demultiplexer edge, so some codes violate setup or hold at some corner.
     - high
     - As CR-1 and CR-7: demux14 retimes on clk_fix rising or falling by the bit edge, then hands
       off on a fixed edge.
     - The lane bench at every corner. The model's handoff comes with the model.

Review of the first transistor lane
-----------------------------------

The first lane was read by three reviewers, one for the clock path, one for the data path and one
for the benches and measurements. They read the netlists, benches and logs of a clean-clone CI run,
made short block runs and planted changes in copies of the measurement code. FL-15 came from a lane
run with a step on the supply. Each fault is repaired as listed. None eases a requirement.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - FL-1
     - The lock range was 1.28 to 1.62% over the corners, outside 1.1 to 1.3%, because pulse_gen
       starved on a fixed 10 uA and its width (267 to 342 ps at pw 3) did not follow the ring
       period. DDJ was close to the 0.08 UI row.
     - breaks the DDJ row at ss_hot
     - pulse_gen starves on iring_pg, a copy of the ring's tail current. The default injection code
       puts the range inside 1.1 to 1.3% at every corner, and a row of our own fails the lock
       bench above 1.3%.
     - pulse_gen_tb and the lock bench at every corner. Not met after three recorded attempts: the
       width at pw 3 spreads 19% over the corners at the second ring's currents, and the third
       attempt, not landed, reached 12.3% (doc/notes/edge-pulse-gen-tracking.md). With the second
       ring at inj 12 the smaller side is 1.244, 1.064, 1.300 and 1.232% at tt, ss_hot, ss_cold and
       ff_cold (CI run of b3f6cb6), under the band at ss_hot. Listed in signoff/pending.
   * - FL-2
     - The lock bench fed ct_comp from an ideal source and loaded the ring with 15 fF, so it
       centred the ring 30 to 50 codes away from the lane, and its symmetric range formula printed
       1.43% for a window whose smaller side was 1.2%.
     - wrong operating point, wrong side
     - The lock and lane benches share one clock-path deck (benches/clock_path.py) with the
       driver, channel, rx_term, ctle, six slicers and their DACs, the edge path, the ring,
       phase_det, clk_buf and clk_div. Each side's range comes from its own phase shift against a
       zero-offset trial, referred to pulse_p.
     - tests/test_measure_lock.py (an off-centre window with a true 1.2% smaller side reads 1.2, both
       orders of unequal sides, the pulse delay dropping out); the lock bench at every corner.
   * - FL-3
     - phase_det sampled about 40 ps after the pulse start while the injection balances on the
       pulse centre, and its preamplifiers added 31 to 51 ps over the corners, so a RUN loop would
       park the ring up to 0.42% off.
     - breaks the RUN loop
     - phase_det samples on tap_p, the middle of pulse_gen's delay line, through a 4-bit trim
       (pdtrim).
     - phase_det_tb at every corner. After the second attempt the trim range, step and power are met,
       but the sampling instant spreads 216 ps over the corners and the decision is wrong in 2 of 4
       cases at ss_cold. A third attempt, not landed, gets every decision right and draws 110.5 uW
       at ff_cold against 100 uW (doc/notes/clock-phase-det-trim.md). Listed in signoff/pending after
       three attempts; the logic case comes with the logic.
   * - FL-4
     - The settling check compared one ring crossing with the window mean, so a settled ring
       failed on its own DDJ (0.022 UI at 1.6 GBd with zero errors).
     - lane fails at a random corner
     - Means of the 16 crossings after lock and of the last 16, within 0.02 UI. Lock is now declared
       at symbol 128 and 143 symbols are counted, so the two windows lie one pattern period apart
       and the pattern's own wander of a 16-crossing mean drops out (doc/notes/ci-time.md).
     - tests/test_measure_clock.py: a settled ring with 0.06 UI of pattern jitter passes and an
       acquisition tail fails with its sign.
   * - FL-5
     - DDJ was measured on clk_e alone, whose edges cover 88 of the 127 pattern positions.
     - the DDJ row reads low
     - clk_e and clk_o on one fitted grid with a fitted even-to-odd offset (measure/clock.py
       ddj_banks_ui).
     - tests/test_measure_clock.py: the worst position on clk_o, in both orders. The test fails
       when the odd bank is dropped from the fit.
   * - FL-6
     - th_dac's common mode was 2/3 vdd against a CTLE output at 1.17 to 1.46 V, so the threshold
       at the slicer was 0.67 to 1.00 of the DAC output, and a slicer showed 8 mV of memory.
     - lane at ff_cold, threshold error
     - ctle gives cm_ref, a replica of its output common mode, and each th_dac takes its common
       mode from it. The outer DACs gain a range bit (CP-4).
     - th_dac_tb, slicer_tb and ctle_tb at every corner. The second th_dac (3R range legs, smaller
       hold caps, a common-mode cap at the split shunt) reaches 372 mV at ss_cold with range 1,
       settles its major carry in 17 to 34 ns, and holds decision memory to 1.29 mV, with ratios 0.94
       to 1.08 (doc/notes/slice-th_dac.md). The eye bench's threshold_span row (margin 118 to 228 mV
       on that block, `eye.py` at the four corners).
   * - FL-7
     - The channel had only 1.4 dB of slope, so the CTLE and the outer level were tested on the
       mildest channel shape.
     - eye and DAC span pass on one shape only
     - The eye bench also runs a conventional trace of equal loss at 625 MHz with at most 3.5 dB
       at DC, with rows of our own on its eye and on the outer level against the DAC span.
     - The eye bench at every corner with the rows trace_eye and threshold_span;
       tests/test_channel.py checks both ladders against scikit-rf and an FFT of S21.
   * - FL-8
     - A threshold step at the slicer rate against a DAC that settles in 25 to 33 ns makes the
       sign-based walk cycle by 6 to 9 codes.
     - threshold error on a good circuit
     - A step waits for the DAC and the slicer-to-logic latency.
     - Comes with the logic and the thresh bench (pending).
   * - FL-9
     - The README's lane figures came from an earlier configuration whose run was stored nowhere.
     - a figure without its run
     - The README shows only figures of the landed configuration, each naming its run.
     - The README's results table names bench, corner and commit for each figure.
   * - FL-10
     - Measurement tests passed on planted wrong code: held() ignoring the spread, eye_centre
       taking the narrowest run, and PRBS7 with other taps.
     - a row can pass on a broken measurement
     - A no-slip case beyond the spread limit, two open runs of unequal width in both orders, and
       a known-answer PRBS7 sequence from 0x7F.
     - tests/test_measure_eye.py (two runs of unequal width in both orders), tests/test_measure_prbs.py
       (known answer from 0x7F) and tests/test_measure_lock.py (a held phase beyond the spread
       limit). Each fails on its planted change, run on a copy.
   * - FL-11
     - Ideal sources stood in for IP blocks: rl.sp biased the CTLE from an ideal 10 uA, eye.py set
       the thresholds from an ideal 1.2 V, lock.py kicked the ring with an ideal current.
     - breaks the no-ideal-source rule
     - The bias block in rl, the th_dacs at their codes in eye, and a ring that starts by itself.
     - rl.sp on the bias block, eye.py on the th_dacs fed by cm_ref, and clock_path.py with no source
       on a ring node. tests/test_deck_sources.py builds every deck of the lane, eye, lock and rl
       benches at tt and fails on a bench source that reaches an IP port; planted decks with a
       current on a ring phase and sources on a th_dac output fail it. Six decks still break the
       rule and are listed in the test and in signoff/pending: the eye decks clock their slicers
       from pulse sources, the threshold-ramp and span decks drive a slicer clock (and the span deck
       the slicer inputs) from sources, the fine-table deck ties pulse_gen's inputs to the rails and
       the phase run ties two decoder inputs to the rails.
   * - FL-12
     - The lane read the demux words at the clk_sym falling edge, where demux14 loads the next
       word, with 225 to 277 ps of margin.
     - errors the circuit does not make
     - Words are read at the clk_sym rising edge (measure/errors.py words_at_rising).
     - tests/test_measure_errors.py: a word that changes around the falling edge is read whole.
       The test fails when the reading moves half a period.
   * - FL-13
     - ngspice found no operating point for the whole slice at ff_cold inside tran.
     - the lane cannot run at ff_cold
     - The failure followed KLU: the whole-slice deck converges at once by dynamic gmin stepping with
       the sparse solver, so the lane's slice deck uses it (doc/notes/clkbuf-ff-cold-op.md).
     - The lane at ff_cold: 0 errors in 160 symbols in the CI run of 4e6f749. A second DC state of
       the ring at ss_cold, code 340, is open (doc/notes/clock-ring-latch-ss-cold.md).
   * - FL-14
     - A lane corner took about 80 minutes and CI 96 of its 120, with more benches to come.
     - a check that cannot run
     - No whole-slice training run: the lane takes its codes from a clock-path run, a fine table
       and threshold ramps. KLU and a 20 ps maximum step where they hold against a 2 ps
       reference, and a lighter demux14.
     - Each bench prints cpu_min and .ci/run prints the CPU total; the lane prints cpu_s_bit.
       doc/notes/lane-solver-settings.md holds the solver trials, including KLU started from the
       sparse operating point, which gained under 10%. The ring search starts from an inner bracket
       and the threshold transfer takes two codes; the lane then took 56 CPU minutes at tt. Lock is
       declared at symbol 128 with 143 counted symbols, and the ring search runs in parallel rounds
       (doc/notes/ci-time.md). In the CI run of b3f6cb6 the lane took 62.8 to 70.7 CPU minutes, the
       lock bench 54 to 57 and the eye bench 11, and .ci/run 103 minutes. Listed in signoff/pending
       after three rounds.
   * - FL-15
     - A 50 mV, 1 ns drop of vdd drove the ring to 669 MHz for 13 ns and left it 1 to 2% slow, so
       the lane counted 47 errors in 160 symbols.
     - breaks the lane under supply noise
     - The swing reference is a copy of the bias current through a resistor, held by a MIM to vdd, and the
       DAC sums under a cascode (doc/notes/clock-ring-supply.md).
     - ring_osc_tb at every corner. After the second attempt (cascoded tails and DAC, a capacitor
       from vdd to each tail cascode, a swing reference that tilts with vdd) the static sensitivity
       is met (0.00 to 0.21%/%), but the step still moves the ring 1.17 to 1.44%. The lane with the
       step (make lane-step) at tt counted 0 errors in 160 symbols on this ring. A third ring, not
       landed, meets the step at three corners and reads 0.74% at ss_cold. Listed in
       signoff/pending after three attempts.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - CP-1
     - RUN left for FREQ when the reference count left 1024 +- 1, so a 0.1% data-to-reference
       offset caused a false exit about every 0.55 ms.
     - breaks the drift case
     - RUN leaves only on an error of 3 counts or more in two windows in a row; LOCK accepts
       1024 +- 2.
     - The logic bench's drift (1% over 2 ms, 0.1% data offset, zero errors and no return to FREQ)
       and reentry cases; the planted fault tests/faults/fll_run_exit_one_count.patch fails them.
   * - CP-2
     - OFFSET aimed the middle slicers at a ones density of one half, but at a fixed phase the MSB
       density is 64/127 for any threshold.
     - bring-up fails on some dies
     - OFFSET at first bring-up only, with the ring detuned so the phase slips, to 64/127 over
       whole pattern periods.
     - The logic bench's slicer_offset and slicer_offset_fast cases.
   * - CP-3
     - A step every three word clocks against a 40 ns DAC plus the slicer-to-logic latency cycles
       the walk over 3 to 5 LSB.
     - threshold error on a good circuit
     - A step waits for the DAC plus the measured latency, and the thresh bench carries the same.
     - Comes with the logic and the thresh bench (pending).
   * - CP-4
     - 127 codes of at most 3 mV at a transfer ratio of 0.9 reach 343 mV at the slicer, short of
       A + 50 mV.
     - TRAIN_FAIL at a rail
     - A range bit on the outer slicers' DACs, with the span stated at the slicer.
     - th_dac_tb at every corner and the eye bench's threshold_span row on both channels.
   * - CP-5
     - The lane's final deck alone costs about 50 CPU minutes, above its budget.
     - a check that cannot run
     - KLU, a 20 ps maximum step, a lighter demux14, and the CPU minutes printed by each bench.
     - The lane's cpu_min and cpu_s_bit in the CI log.

Review of the logic, the model's parameters and the lane's code flow
--------------------------------------------------------------------

Before the logic and the model were joined into the lane, the changed plan (the logic's added
modules, the sequencer as built, the register map, the model's ring law and eye summary, and the
lane taking its codes from the logic trained on the model) went to one reviewer with the
specification and nothing else. The findings and what we do about each are below. A fix marked
open is listed in signoff/pending until its case runs.

The logic bench's cases named in this table and the tables above passed on the hand-made test
corner files (tests/cases/logic_corner_*.txt) when they were written. Every case now runs on each
corner file from the block runs (model/params) as well, and all 109 cases pass there at ba646ab
(doc/notes/logic-phase-tie-tracking.md).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - LR-1
     - LOCK waits for the full PAM4 checker before PHASE and TRAIN have run. With the default phase
       code centred at tt, ss_cold samples about 0.19 UI off centre with untrained outer
       thresholds, so the checker never locks and LOCK times out (code 4).
     - blocks bring-up
     - LOCK leaves on the count rule with pdtrim settled off its rails. PHASE judges each code on
       the MSB stream alone, which is itself PRBS7, and the full checker is required on entry to
       RUN.
     - Open: the logic's first cut still waits for the checker in LOCK (pending arch_lock_before_phase).
   * - LR-2
     - Locked, the count follows the data, not the ring, so a ring that drifts 1% over 2 ms is not
       seen by the count until it slips.
     - loses lock
     - The plan's RUN already follows phase_det one ring LSB a window and uses the count only to
       detect a loss. The drift case must count zero errors, not only stay in RUN.
     - The logic bench's drift case (1% over 2 ms, 0.1% data offset).
   * - LR-3
     - A two-number ring law fitted far from the lane's code puts the trained code outside the
       lock range.
     - blocks the lane
     - The law's reference code is measured near 625 MHz on the netlist that the lane runs, at the
       lane's solver settings, so it is used only a few codes from its reference. FREQ's walk
       from the mid code needs only a monotonic law.
     - The model bench's ring block run; the lane's lock and settling check.
   * - LR-4
     - One eye width and symmetric levels cannot place sel, fine and the outer thresholds, and a
       40 ps model error moves the sampling point 0.05 UI.
     - costs margin at the slow corners
     - The clock delay is measured to the slicer's decision, so the aperture delay is in it. The
       lane prints the model's eye height against the transistor eye (model_agreement) and its
       own errors and settling.
     - lane.model_err_pct, once the lane runs on the logic's codes.
   * - LR-5
     - A ring code below the ring's stop code stops clk_word; the watchdog resets the word domain,
       its own flag with it, and the same walk repeats without end.
     - blocks bring-up, hides the failure
     - The watchdog's flag and fire count are kept on ref_clk, and a second fire ends in FAIL with
       its own status code. RingMin sits above the stop code at every corner.
     - Open: the logic bench's ring = 0 case.
   * - LR-6
     - A restart on any register write loops if the sequencer writes its own results there, and a
       write of an enable bit in RUN drops the link.
     - blocks bring-up
     - Only writes to the code, threshold and time-out registers restart the sequencer. The
       enables and TIMING act live, and writes to the counts never restart it.
     - Open: a logic bench case writes CTRL in RUN.
   * - LR-7
     - A ring accepted one count low and data 0.1% fast can cancel a fixed detune, so OFFSET sees
       no beat and walks on noise.
     - blocks bring-up
     - OFFSET runs with injection off and detunes until the count is 5 or more from 1024, counting
       over whole pattern periods.
     - Open: the logic bench's slicer-offset case.
   * - LR-8
     - A phase window that wraps from the last code to the first is split in two and the wrong
       centre is kept.
     - costs margin
     - The search is circular over its 2 UI, and a tie goes to the lower code.
     - Open: a phase_search unit case with a wrapped window.
   * - LR-9
     - If the phase error of the injection law were counted in ring cycles, pulses half a cycle
       apart would cancel.
     - costs margin
     - The model counts the error in UI of the injection grid (model/README.md), so pulses one UI
       apart add. No change.
     - tests/test_model_clock.py (lock and slip against the two sides).
   * - LR-10
     - 128 settling symbols may end before lock near the unstable starting point.
     - test gap
     - The lane already fails unless the mean ring phase after symbol 128 is within 0.02 UI of the
       last mean (settle_ui, 0.0025 to 0.0076 UI in CI).
     - The lane's settling check.
   * - LR-11
     - Two-state Verilator hides unknown outputs, and committed parameter files can go stale.
     - test gap
     - An Icarus reset test fails on any unknown output. The model bench logs how far its fresh
       file is from the committed one.
     - tests/test_rtl_reset.py; the model bench's log.

Review of the logic, the model and the circuits as built
--------------------------------------------------------

Three readers went through what landed at df1bd51: the logic and the model (cases run in Verilator
on the committed corner files), the netlists, and the CPU cost of the sign-off run. The rows below
are the logic's findings. Each is covered by logic bench cases that run on all four corner files
(model/params); the figures are in doc/notes/logic-corner-files.md.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - LM-1
     - Loss of signal in RUN at tt: noise on the middle slicer keeps the crossing count up, the frozen
       early bit walks the ring, LOCK walks pdtrim to a rail that only a reset clears, and after the
       signal returns LOCK times out for good.
     - a short loss of signal takes the link down
     - A window is active only with 16 middle crossings and 16 outer-level symbols, and the outer
       thresholds reset to +-32 so that noise never reaches them. Ring code, pdtrim and thresholds
       hold without activity. The rail bit clears on entry to LOCK, and a LOCK time-out after a
       return from RUN retries from FREQ once.
     - The logic bench's signal_loss_40us, signal_loss_300us and signal_loss_1ms cases, each back in
       RUN with 0 errors at every corner file. lock_retry (one LOCK time-out after a return from
       RUN, then RUN with 0 errors) and lock_retry_fail (two time-outs, FAIL code 4) at every corner
       file.
   * - LM-2
     - With threshold tracking on, the checker is held in RUN, so a ring slip leaves thr_adapt voting
       against misaligned symbols and the codes mistrain.
     - any slip mistrains the thresholds
     - The checker is not held in RUN. thr_adapt holds, restoring the walked slicer's code, while
       the window is not active, or while the checker is unlocked with check_en (CTRL bit 5) set,
       and resumes after relock. Tracking sorts symbols by the slice's own decisions, so it needs no
       PRBS7 pattern. The checker's loss of lock leaves out the symbols that a walk misreads.
     - The logic bench's track_loss case (20 us loss with tracking on, 0 errors after relock, codes
       within 2 LSB of their trained values) and track_drift case (check_en clear, 20 mV drift of
       every slicer followed within 2 LSB, 0 errors) at every corner file.
   * - LM-3
     - A watchdog restart also resets the registers, so range bits, inj, pw, time-outs and enables
       return to their reset values.
     - a part that needs its configuration cannot recover
     - The configuration registers reset only on the external reset. The watchdog restart resets the
       rest of the word domain and the ring code field, which loads the mid code.
     - The logic bench's watchdog_range case (range bits, a time-out, inj and pw kept, back in RUN
       with 0 errors) at every corner file.
   * - LM-4
     - RUN's ring code hunts between two neighbours in every window, because one code moves the
       early count by about 300 of 1024 against a band of +-32.
     - logic_failures at tt
     - RUN centres a band of +-256 on the early count that LOCK leaves at the FREQ code, and steps
       only on the same side in two windows in a row.
     - The logic bench's bring_up case: no ring code change in 10 windows of RUN at every corner
       file.

The rest of that review's findings, on the model, the circuits and the sign-off run's cost. CK-1,
CK-2, CK-4 and CK-6 are repairs of the clock blocks, which come with the drawn clock (ring_osc,
pulse_gen, v2i) and are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - LM-5
     - The model's injection strength from single kicks 8 UI apart puts the smaller side of the lock
       range 57% high at ss_hot, so long model runs are judged on a clock about 1.5 times too strong.
     - the model's training and long runs are optimistic at the slow corners
     - The strength comes from a short train of PRBS7-spaced pulses on the bench's own netlist, and
       the lock bench prints the model's smaller side against its measured one (model_err_pct, a row
       of our own, lock_model_agreement, at most 20%).
     - The lock bench's pulse-train calibration (benches/injection.py) at every corner. Not met: 11.5%
       at tt, 29.3% at ss_hot, 50.2% at ss_cold and 4.9% at ff_cold by hand
       (notes/model-injection-trains.md); the model bench still uses single kicks, since the trains
       read its deck worse at tt. Both stay in signoff/pending.
   * - CK-1
     - v2i's dump node ko and the pair source js idle far from the voltages at which they conduct, so
       every pulse shares charge with tail2 and injects late.
     - v2i's charge row, the lock range band at ss_hot, DDJ
     - Each switched node idles at the voltage at which it conducts.
     - Not covered yet: comes with the drawn v2i.
   * - CK-2
     - ct_comp's balanced output sits far above the inverter threshold at ss_cold, which explains its
       243 to 319 ps delay and its spread with amplitude.
     - edge timing spread and DDJ
     - The output stage's PMOS mirror widened so the balanced output sits at the threshold.
     - Not covered yet: comes with the clock repairs.
   * - CK-3
     - Estimated wire loads were missing inside v2i, clk_buf, slicer, clk_div, therm_dec and bias, and
       on most nets between blocks in rx_slice, while block testbenches loaded some of them.
     - the lane ran lighter than the block runs that feed the model
     - Every switching node inside a block and every net between blocks carries an estimated load;
       decks built without rx_slice read rx_slice's loads. Not met for the clock path: with its loads
       the lock bench lost the upper side of the lock window at ss_hot in the CI run of 09230e9, so
       ct_comp, pulse_gen, v2i, ring_osc, phase_det, clk_buf and their nets wait for the clock repairs
       and the drawn clock.
     - tests/test_wire_loads.py (fails on a block or rx_slice net without a load, and lists the clock
       path as open), the block testbenches and the lane at tt by hand (notes/slice-wire-loads.md).
   * - CK-4
     - ring_osc's load-bias amplifier runs nearly cut off, so the swing moves about 15% across codes
       and the swing loop is slow.
     - the swing loop does not hold the swing; part of the supply-step miss
     - The load device sized to take about half the tail at mid code, with the loop's phase margin
       checked.
     - Not covered yet: comes with the drawn ring_osc.
   * - CK-5
     - th_dac's common-mode servo leaves its sense device out of saturation at ff_cold, so the output
       common mode sits 10.4 mV above cm_ref and the transfer ratio rises.
     - threshold error and the DAC's ratio window
     - A low-threshold PMOS mirror, w = 4 um, l = 2 um, that keeps the sense device saturated.
     - th_dac_tb at every corner, both range settings: common-mode error 0.41 to 2.17 mV, ratio 0.921
       to 1.052 (notes/slice-th_dac.md). The model deck's DAC ratio now hangs each slicer on a CTLE
       of its own and agrees with th_dac_tb within 1%.
   * - CK-6
     - Supply ripple of 20 mVpp at 10 MHz moves the ring's free-running frequency, and the locked
       phase follows it, so DDJ at ss_hot grows from 0.0705 to 0.0898 UI.
     - clock jitter over budget under ordinary ripple
     - The ring's dynamic supply sensitivity is held (a faster swing loop or a local regulated supply).
     - Not covered yet: comes with the drawn ring_osc.
   * - CT-1
     - The lock bench cost 55 to 58 CPU minutes a corner, four times its plan, with clk_buf and clk_div
       in its deck.
     - CI at 113 of its 120 minutes
     - clk_buf and clk_div leave the trial decks; the ring carries clk_buf's input load as measured in
       the bench's own short run at the corner; the ring code comes from one round of runs.
     - The lock bench's cpu_min in the CI log: 25.3 to 30.8 CPU minutes a corner in the CI run of
       fa9e940 (16 to 23 by hand, notes/clock-lock-bench-cpu.md), still over 15.
   * - CT-2
     - The lane searched its own codes (about 27 CPU minutes a corner) and the 1.6 GBd lane repeated
       it.
     - CI time
     - The lane runs on the logic's codes from block runs and training on the model, with a KLU
       transient from a saved sparse operating point.
     - The lane's cpu_min and codes_from_logic in the CI log: 31.4 to 36.1 CPU minutes a corner and
       the logic's codes at every corner in the CI run of fa9e940.
   * - CT-3
     - Even after the cuts the sign-off needs about 410 CPU minutes, about 145 minutes on 2 cores.
     - a 2-core machine lands nothing
     - The risk is recorded, and every bench prints its CPU minutes.
     - The CPU minutes of each bench in the CI log.

Review of the input polarity bit
--------------------------------

A register bit that inverts the MSB of every symbol, for boards whose pads are swapped, changes the
register interface, so the change was reviewed by one reviewer with only the specification and the
changed plan before any design work. The bit is not built yet (signoff/pending, polarity_bit).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - PB-1
     - Swapped input with the bit set: thr_adapt sees the corrected MSB, the inverse of the physical
       middle slicer, so it walks each threshold away from its level to a rail.
     - a swapped board never trains
     - thr_adapt (OFFSET, TRAIN and RUN) works on the physical words and takes the checker's expected
       symbol with its MSB xor the bit; codes and range bits are physical.
     - Not built.
   * - PB-2
     - OFFSET on a swapped PRBS7 input sees 63 of 127 symbols on the positive side, not 64, which
       leaves the middle slicer 2 to 3 LSB off.
     - PHASE centres off the eye
     - OFFSET counts the physical MSB with a target of 63/127 when the bit is set.
     - Not built.
   * - PB-3
     - The plan does not say what the threshold codes are after training with the bit set, so an
       implementation could mirror them.
     - readback misread, presets wrong between boards
     - The register table states that codes and range bits are physical.
     - Not built.
   * - PB-4
     - The bit changed outside RUN leaves PHASE or TRAIN on wrong labels; an XOR on the clk_sym side
       can split a word.
     - silent margin loss or a failed bring-up
     - A change outside RUN restarts at PHASE; in RUN it acts live; the XOR sits on deser12's 32-bit
       output, where it commutes with the pair swap.
     - Not built.
   * - PB-5
     - A test of the bit alone passes three wrong implementations (inversion only on the checker's
       path, mirrored codes on a symmetric model, the LSB inverted).
     - a wrong implementation ships
     - A 2 x 2 matrix (input swapped or not, bit set or clear) with an exact status each, delivered
       words against sent symbols, and the three wrong implementations planted.
     - Not built.
   * - PB-6
     - A swapped board with the bit clear fails PHASE exactly as a closed eye does.
     - slow diagnosis
     - The checker reports a polarity status when it predicts every MSB wrong.
     - Not built.

Findings on the documents
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DOC-1
     - README's DDJ figures hold only at their run's ring code; two codes below the code nearest
       625 MHz the lane fails 0.08 UI at tt and ss_cold.
     - DDJ row overstated
     - README states it below its table.
     - Documents only.
