==========================
Kilt Lane: Design Review
==========================

1. Findings on the plan
=======================

The plan was read against the requirements by reviewers who had no part in it. Each finding
below was worked as a concrete failing case. The table gives the case in a line, its severity,
the fix now in the plan, and the test or run that covers it. Where nothing covers a finding yet,
the table names the part that will.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every lobe peak lies outside the hold-off windows, so a naive eye height at slow was
       141 - 142 = -1 mV and was then used as a denominator.
     - Serious
     - The residual is taken from the end of each hold-off window to the start of the next lobe.
       A height of zero or less is a failed figure and is never a denominator.
     - tests/test_measure.py (synthetic lobe train with known height, and the naive window's
       negative case); eye_height_mv printed by the lane bench.
   * - R2
     - Training searches with no failure inside their range never ended (deskew at fast, the
       threshold bounds on the short channel).
     - Serious
     - A search that reaches the end of its range takes that end as its bound and sets a status
       bit.
     - The logic bench's cases of a deskew window wider than its range and of the short
       channel's top range end; the cold_wake_short row (met at tt and fast, pending at slow).
   * - R3
     - The clock threshold's lower bound was invisible to the edge counter, because a tail
       crossing shifts an edge and adds none.
     - Serious
     - The clock threshold is half the code at which edges are first lost.
     - The logic bench's case with a lane model whose tail crosses the low clock codes.
   * - R4
     - An open data coil held the comparator at its power-up state, and a self-seeded checker
       counted no errors on all zeros.
     - Serious
     - Any run of more than seven equal bits is an error, and no transition in a word window
       raises the no-signal flag.
     - The logic bench's open data coil cases held at 0, held at 1 and opening after the searches
       begin; the logic_run_length fault.
   * - R5
     - The rising-edge deserialiser sampled its data inside the aperture of the divided clock.
     - Serious
     - A falling-edge flop re-times the rising-edge sample, so both deserialiser inputs change on
       the falling edge and clk_half samples them one UI later.
     - The lane (lane_rx_data in blocks/lane.sp) and the retime bench, which prints the slack at
       the deserialiser inputs; the prbs_typical row at tt.
   * - R6
     - A 4-entry FIFO was overwritten before it was read at the worst clock phase.
     - Serious
     - An 8-word FIFO with Gray pointers and three synchroniser flops, released at half full.
     - The logic bench's phase sweep of the recovered clock, both ways over 1,200 bytes.
   * - R7
     - Switches of 1 ohm put 12 pJ of gate energy into each edge, and the lane drew about
       24 pJ/b against the 14 pJ/b limit.
     - Serious
     - Switches of about 4 ohm at tt sized from the energy budget.
     - The hbridge bench (loop resistance, energy per edge); energy_pj_bit printed by the lane
       bench at tt.
   * - R8
     - The voltage budget had no line for the comparator's bandwidth, which costs 35 to 45 mV of
       lobe at slow.
     - Serious
     - The lobe is budgeted through the front end, which has at least 6 GHz at slow on no more
       than 0.7 mA.
     - The window bench prints the front end's bandwidth into its real load (0.25 GHz at slow,
       so the fix is open), and the model takes the lobe through the comparator's own threshold
       runs; model_margin_mv is pending at slow.
   * - R9
     - Bond wires and decoupling resonated at 356 MHz with a quality factor of 22, and PRBS7 moved
       the transmit supply from 1.03 to 1.26 V.
     - Serious
     - The on-die supply is damped to a quality factor below 1.
     - lane_supply in blocks/lane.sp (pole pair at 284 MHz, quality factor 0.82); the lane bench
       prints the transmit supply's peak-to-peak ripple.
   * - R10
     - t_pulse grows from 90 to 120 ps at slow, so a fixed hold-off left a 26 mV tail.
     - Serious
     - The hold-off is made from the same delay cell as t_pulse.
     - The comparator's hold-off window is two of the predriver's t_pulse cells (one in short mode),
       and the comparator_tran bench prints its length; opposite-corner runs of the model are
       pending.
   * - R11
     - Two long-channel neighbours give 13.7 mV of crosstalk against an 8 mV line.
     - Minor
     - One neighbour's 7 mV on each side.
     - The channel carries all fifteen couplings, and the lane bench drives the aggressor with an
       independent PRBS and the clock lane beside it.
   * - R12
     - Half a 4 mV trim step used 2 of the 3 mV offset line, and cal mode cannot see hysteresis
       mismatch.
     - Minor
     - A 5 mV worst-sample target with a 3 mV step, and the offset figure taken with hysteresis on.
     - The mismatch bench (comparator_offset row, 20 samples at three corners) with the trip-point
       centre taken with hysteresis on. The row is pending on the rebuilt comparator, whose
       detectors differ too much for the trim (see U4).
   * - R13
     - No wake budget, underpass resistance, ripple jitter, kept-code drift or clock launch
       matching, which put the eye centre 60 to 130 ps off.
     - Minor
     - Wake budget, 1 ohm of underpass in the coil model, a ripple jitter line, matched paths and
       a mux-matching launch stage for the clock.
     - The coil model (tests/test_channel.py); mux_match and its bench; the wake rows are pending.

2. Cases from a second reading
==============================

A second reading of the plan found the cases below. Each is entered here with what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - PRBS7 training cannot find the word boundary or the start of data, because any shift of
       PRBS7 is valid PRBS7, so a lane trained on a wrong phase delivers bytes made of two words.
     - Serious
     - Every preamble ends with a word-aligned marker that PRBS7 cannot contain, which sets the
       word rotation and the start of data after the last deskew change.
     - The logic bench compares 64 user bytes after every trained wake, and its case of all eight
       word phases.
   * - S2
     - The clock transmitter could not be silenced, so the clock comparator's offset search
       trimmed out the signal.
     - Serious
     - mux_match carries an enable retimed to the clock, which holds the clock lane silent.
     - mux_match and its bench (no runt pulse at enable and disable).
   * - S3
     - A hold-off sized at one corner is either short on a fast receiver facing a slow
       transmitter, or longer than a UI at slow.
     - Serious
     - Size the hold-off so its fast value covers the slow tail and its slow value ends before
       the next lobe, and run the model with the two dies at opposite corners.
     - The window bench's fast-receiver, slow-transmitter case and ``make opposite``, which now runs
       both pairings but finds no open code in either, because the slow comparator has no working
       code (pending).
   * - S4
     - The offset row has only a maximum, so a signed offset of -30 mV passes.
     - Serious
     - The offset figure is the magnitude of the trip-point centre, and the deskew step is a
       magnitude.
     - deskew_codes prints step_ps as a magnitude, and the mismatch bench prints offset_mv as the
       magnitude of the trip-point centre (tests/test_offset_bench.py, both signs).
   * - S5
     - A raised threshold tied to the static code lets the early tail set the lower bound, and
       the centred code leaves 14 mV of margin.
     - Serious
     - The raised threshold does not depend on the static code, and the model margin is
       evaluated at the trained codes.
     - The comparator blanks the opposite detector during the hold-off, whatever th5..th0 holds
       (comparator_tran bench); the model margin is taken at the codes the logic trains (-11.2 mV at
       tt with the comparator's window from pattern runs, pending).

3. Findings on the first lane
=============================

The first transistor lane was read as netlists and waveforms, and its measurements and tests were
mutated. The table gives each finding, its severity, the fix and the test or run that covers it.
Where the fix is not built yet or a run still fails, the table says so, and the item stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - No threshold code decodes the long channel at slow, and the decision comes 1.5 ns after the
       data edge.
     - Serious
     - A front end whose gain holds over corners with at least 6 GHz at slow, and codes trained at
       each corner.
     - The window bench (kilt/window_bench.py) at every corner and mode, and the model bench's
       pattern runs, which judge the codes on each channel's own pulse at each corner. They find no
       window at slow, where the front end has 0.25 GHz and its recovery after a lobe reads as a
       tail (design notes 6.6). Three redesigns failed (design notes 3.8 to 3.10), so the fix is
       open, and prbs_long, eye_width and model_margin_mv are pending.
   * - T2
     - A lobe that confirms the state leaves its tail free, and the lane locks onto inverted data.
     - Serious
     - The hold-off starts on every detector firing, and the latch rests at the transmitter's rest
       level while en is low.
     - The latch is held at rest while en is low and for 9.5 to 14.5 ns after en rises, and any low
       pulse on en resets it (comparator_startup bench, design notes 3.17); the model's pattern runs
       start from rest. The hold-off on every firing is not built, and the window bench's confirm
       case still counts errors at slow. Pending with the comparator.
   * - T3
     - The hold-off is shortest where the tail is longest.
     - Serious
     - Hold-off sized from the fast tail.
     - The window bench's fast-receiver, slow-transmitter case (0 errors at fast) and the model's
       opposite-corner combination (``make opposite``). The hold-off margin of that case is not
       measured yet, and the hold-off at tt still ends after the next lobe starts.
   * - T4
     - Short mode did not lower the lobe.
     - Serious
     - In short mode a transmission gate across the coil forms a divider with the half-width
       switches, which lowers the voltage across the coil.
     - The hbridge bench on the lane's coil pair and bias, both modes on both channels (15 um lobes
       239 mV rising and 243 mV falling against 436 and 428 mV in long mode at tt). The shunt's
       gates are held against the coil's common mode (Design Notes, note 1.13).
   * - T5
     - The serialiser had no instant at which a word may change.
     - Serious
     - A latch in each branch. d0 leaves in the ph90 window.
     - The serialiser bench, word from one ph0 edge at 100, 250 and 400 ps, 0 wrong bits at three
       corners; the lane bench drives the word the same way.
   * - T6
     - Eye width taken with the typical flop window, and a negative side passed.
     - Serious
     - The flop window is measured at the corner (kilt/flop.py), and no width is printed when a side
       is negative.
     - tests/test_flop.py, tests/test_measure.py (negative side on either side).
   * - T7
     - Clock edges mislabelled when the clock path takes more than a UI.
     - Serious
     - Alignment by the latency measured at the corner; a spread over 0.5 UI fails.
     - tests/test_alignment.py at 900 ps and 1.2 Gb/s, and at 648 ps and 1.6 Gb/s.
   * - T8
     - The assembly of the lane figures was untested.
     - Serious
     - A synthetic record through the whole lane measurement with pinned labels; the unused
       comparison is removed.
     - tests/test_lane_bench.py with tests/cases/lane_case.py. Each of the seven mutations of the
       finding fails it.
   * - T9
     - A truncated simulation passed.
     - Serious
     - The record must reach the stop time, every compared bit must be labelled, and the solver's
       failure messages fail the run.
     - tests/test_lane_bench.py and tests/test_alignment.py.
   * - T10
     - A lane run cost 8.5 CPU seconds a bit.
     - Serious
     - The data path's replica deskew line merges its off units (132 MOS against 240), the solver
       uses KLU, coinciding source breakpoints are joined (minbreak), only the vectors that the bench
       reads are saved, and the model run inside the lane bench covers its own channel only.
     - cpu_s_per_bit printed by the lane bench: 4.37 at tt against 5.22 with the same bits and eye
       figures within 0.05 % (design notes 8.5). The 3 s target is not met and is pending.
   * - T11
     - The comparator bench read its output at the typical latency at every corner.
     - Minor
     - Decisions judged by output edges.
     - The window bench and tests/test_window.py.
   * - T12
     - A raised-threshold sentence survived from the first plan.
     - Minor
     - Removed from the plan. The comparator blanks the opposite detector instead.
     - Nothing to test.
   * - T13
     - Bench and timing details: flops not clocked since reset, a 1 kohm coil bias in the transmit
       benches, an asynchronous reset release, mux_match matched at tt only, and ripple jitter.
     - Minor
     - Compare from the first clocked word, bench on the lane's coil bias, release the divider's
       reset with the clock stopped, match at three corners, and carry ripple jitter in the model.
     - The retime bench (0 of 64 wrong at three corners), the hbridge and predriver benches, the
       mux_match bench (within 3.1 ps at three corners) and the model's timing margin.

4. Findings on the trained lane
===============================

The trained lane was run as CI runs it, read block by block, its receiver was studied on the
transmitter's simulated edges, and its logic was driven through faults that the logic bench did not
make. The table gives each finding with its fix and the test or run that covers it. The logic cases
of U8 and U14 failed on the logic as it was before the fix (the same testbench on that logic's
sources, tt_long development table) and pass on the logic now. Where a finding is still open, the
table says so and names the item of the pending list that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The comparator's self-biased inverter front end (0.25 to 0.4 GHz, 1.2 ns high-pass)
       integrated the doublet, and its recovery after each lobe read as a tail of about 105 mV, so
       no code worked at slow.
     - Serious
     - A resistor-loaded NMOS pair at constant gm, AC coupled through rhigh (45 ns) with a wake
       switch, the threshold set by I x R per detector (design notes 3.20).
     - The front-end bench (kilt/frontend_bench.py, tests/test_frontend.py) and the prbs_long and
       prbs_short rows at slow. Open: 4.56 GHz at slow against 8 GHz after the third recorded
       attempt (design notes 3.22), and the window at slow on the long channel against 90 mV
       (pending item comparator_front_end).
   * - U2
     - The falling lobe lagged the rising lobe by 68, 95 and 48 ps at tt, slow and fast.
     - Serious
     - Separate leg drivers, with leg A's P turn-on delayed to land with its N turn-on (design
       notes 1.14 to 1.17).
     - The hbridge bench's lobe_skew figures at three corners (5, 11 and 4 ps in long mode) and the
       eye_width row.
   * - U3
     - The hold-off opened only on a change of state and outlasted the UI at slow.
     - Serious
     - A hold-off started by every detector firing and timed by the t_pulse cell, and a latch held
       at rest while en is low or cal is high.
     - The comparator_tran and comparator_startup benches (latch opposite to the first lobe,
       release when cal falls) and the model bench's hold-off run at each corner.
   * - U4
     - Calibration read one combined comparison at threshold code 20, and a re-flipping latch still
       gave a sample.
     - Serious
     - Cal mode reads each detector in turn at code 0 (short selects it), the logic centres the
       trim between the two, and the mismatch bench does the same and fails a sample on any
       re-flip.
     - The comparator_offset row at three corners and the forced-offset cases of
       tests/test_offset_bench.py. Open: after the third recorded attempt (design notes 3.22) no
       detector lies outside the trim range, but 1 to 7 samples of 20 a corner give no figure, most
       of them by a re-flip on the test lobe's tail or a runt (pending row comparator_offset).
   * - U5
     - The model was a transistor code window plus constants, and five mutations of its timing
       margin and predicted eye passed every test.
     - Serious
     - Superposed edge responses through the comparator's measured front-end response, with the
       corner's own offset, ripple and ripple jitter from runs (datasheet section 7).
     - The known-answer tests of tests/test_model.py, each of which fails under one of the five
       mutations, and the model_eye_width and model_eye_height rows.
   * - U6
     - logic_failures was met on development tables, and the logic did not train on the model's
       slow tables.
     - Serious
     - The logic bench runs its wakes on the model's six tables in tb/tables/, generated by
       kilt/model.py, and a wake that fails there is a listed miss. The clock search keeps a floor
       below which the latch can fall back (design notes 7.13).
     - The logic bench (wakes on every model table, all six trained, no listed miss) and the
       lane runs at slow on both channels.
   * - U7
     - The whole sign-off took 17,500 CPU s, past a 2-core machine's 120 minutes.
     - Serious
     - The model's own engine (about 150 CPU s a corner), a mismatch sample of about 13 CPU s and
       a smaller comparator.
     - The CPU figures that the lane and model benches print, and the .ci/run time recorded with
       each change. Open: the lane costs more than 3 CPU s a bit and the model bench more than
       120 CPU s a corner (pending items lane_speed and model_speed).
   * - U8
     - A burst of bit errors on the end marker made the logic align on a false marker inside user
       data with no flag, and a data coil stuck during user data raised no flag, while a watch
       armed in every state would fire in the silent offset search and on constant user words.
     - Serious
     - The marker is accepted only at the bit where the training PRBS ends, and a miss raises the
       marker flag and stops the lane for a retrain. User words are scrambled by x^15 + x^14 + 1,
       restarted at the marker on both dies, and 16 words with no data transition in lock, marker
       wait or run raise the no-signal flag.
     - Logic bench cases marker_burst (before the fix: aligned on a false marker), open_run_0 and
       open_run_1 (before: no flag in 2,048 word clocks; now flagged after 25 and 26), and
       zero_words (before: 8,304 equal bits in a row on the data coil; now at most 15, no flag).
   * - U9
     - The bridge's mode net swung 0.95 to 1.44 V on every edge and the coil node flew to 1.66 V
       at slow in the dead time, and benches drove the mode pin from 0 ohm.
     - Serious
     - The mode pin feeds one inverter, the bridge makes its own stiff mode nets, leg B turns on
       fast enough to catch the coil node, and every bench drives the mode pin through 1 kohm.
     - The hbridge bench's mode_swing and coil_node figures at three corners (at most 39 mV, and
       within 0.2 V of the rails).
   * - U10
     - The voltage budget assumed a lobe that the front end did not deliver.
     - Serious
     - The lobe is taken through the measured front end, the crosstalk line is 3 mV, and the model
       adds ripple and its jitter.
     - The model_margin_mv row. Open at tt and slow after three recorded front-end attempts
       (pending).
   * - U11
     - The energy line charged the comparator's front end only.
     - Minor
     - 1.5 mA at tt for the whole comparator.
     - The front-end bench's supply current (1.48 mA at tt, 1.75 mA at fast) and the energy row.
   * - U12
     - Pending reasons that runs contradicted, make opposite stopping after one pairing, a window
       search that judged a code by the first fault it met, and a fault that could not cross its
       limit.
     - Minor
     - True reasons, both pairings, a code judged by the larger of added and lost edges.
     - The pending list, make opposite, tests/test_window.py, and the fault deskew_input_pmos,
       which takes model_margin_ui under its limit at tt (design notes 6.33). The hold-off slip
       still cannot cross model_margin_mv (pending fault holdoff_tap).
   * - U13
     - The start-up hold released before the front end settled, and the self-biased front end's
       current and threshold step moved with the corner.
     - Minor
     - The latch rests until the logic drops cal after its settle count, and the bias is a
       constant-gm reference on the loads' own resistor kind.
     - The comparator_startup bench and the logic bench's check that cal stays high through every
       settle count.
   * - U14
     - A wake from idle counted 5 errors with no bit wrong.
     - Minor
     - The checker restarts its history at the first data transition of every wake, so the first
       training bits are not judged against the silent preamble.
     - Logic bench case idle_errors (before the fix: error count 5; now 0).
   * - U15
     - The long-channel PRBS row was listed as not measured at slow, where the drawn comparator
       takes no falling decision.
     - Minor
     - The reason gives the failure at slow. Open: comparator_drawn_wiring.
     - The decision_delay row at slow.
