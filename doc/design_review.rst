.. ==============================================================================
.. design_review.rst  review findings against the plan and their coverage
.. ==============================================================================

=====================
gisdq design review
=====================

1. Scope
========

The plan was reviewed before any circuit was designed, by reading and
arithmetic only. A second reading of the plan added five cases (S1 to S5),
a review of the plan for logic, model and corners added five more (T1 to
T5), and a review of the second tap, the long-reach channel, the reset style
and the budgets added six (U1 to U6). Each finding below states the failing
case, its severity, the fix taken into the plan, and the test or run that
covers it. A finding marked *waiting* has its fix in the plan but its
covering run belongs to a part that is not built yet; each such part is
listed in ``signoff/pending``. U1, U4, U5 and U6 wait for the two-tap slice.

2. Findings of the first review
===============================

The first review raised eleven findings, listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Only d0..d3 leave the DFE muxes, so with cal = 1 one slicer of a phase
       is never selected when both slicers of the previous phase agree.
     - serious
     - Four calibration passes with the preceding phases forced to an end
       code; 1,152 word clocks.
     - Logic bench cases r1_same_sign (+30/+10 mV) and r1_mixed_sign
       (+60/-45 mV): every OFFSETn within one code of the model's ideal
       code.
   * - R2
     - Static muxes in a ring of four let a late decision overwrite a settled
       one; the retime window fell to 22-52 ps at ss.
     - serious
     - A latch behind each mux, transparent while its phase's slicers
       evaluate.
     - Latch built into rx_dfe_mux. The four-phase rx_top run (bench
       ``window``, row decision_window) gives a shortest d_k stable window
       of 185 ps at ss and 213 ps at ff against 120 ps with the 103-device
       slicer (schematic); the lane at ss carries PRBS7 with no error.
   * - R3
     - The h1 search needs a checker lock on an eye that is closed before h1
       is applied.
     - serious
     - Tolerant lock (seven-bit seed, at most 4 errors in 64), order coarse
       h1, Vref, fine h1.
     - Logic bench case r3_slow_vref_error: ss model parameters, mid-level
       13 mV off Vref, one slicer 8 mV off; training ends done with no
       fail.
   * - R4
     - A four-entry flow-controlled transmit FIFO stalls a continuous stream.
     - serious
     - Eight-entry elastic buffer, pointers four apart, never stalls.
     - Logic bench case r4_elastic_buffer: 1,000 PRBS7 words at three RX-TX
       phase offsets with no gap or repeat, and three to five entries
       between the pointers.
   * - R5
     - The trim range cannot hold 3.5 sigma offset, 80 mV h1 and the Vref
       error together.
     - major
     - 5-bit rx_vref takes the Vref error; slicer trim of at least
       +-200 mV; clip bit.
     - Bench ``dac``: trim range of 240-249 mV either side of code 128 at
       tt, ss and ff (rows trim_range_positive and trim_range_negative),
       5 mV decided in 30-58 ps at codes 0 and 255 (schematic). Logic bench
       cases r5_trim_range_high and r5_trim_range_low (+-100 mV offset,
       80 mV h1, +-16 mV Vref error on the ss transfer): no clip.
   * - R6
     - Codes trained on the model were never tried on transistors with
       mismatch.
     - major
     - The lane runs one fixed mismatch seed, with a trip-code search on its
       own slicers feeding the model.
     - The lane at tt, ss and ff: mismatch at seed 1 on every device, trip
       codes from its own slicers, codes trained on the model, no read or
       write error (schematic).
   * - R7
     - The planted CTLE fault could not move a model row.
     - major
     - train_word_clocks printed only on a clean finish; the fault exchanges
       the CTLE output ports.
     - Fault ``ctle_ports_exchange`` on the model bench at every corner
       (training_time not printed); logic bench case r7_inverted_ctle ends
       with the fail status.
   * - R8
     - A reconnecting T/H pulls the CTLE output toward the bit two UI old at
       the eye centre.
     - major
     - CTLE output resistance of at most 200 ohm; hold pair shorted after
       the slicers latch; dip budget of 15 % of the eye.
     - Bench ``ctle`` gives 172, 197 and 147 ohm at tt, ss and ff (row
       ctle_output_resistance). rx_phase shorts the hold pair after a delay
       longer than the slowest decision. The lane's read eye at the CTLE
       output includes the dip. The model bench measures the dip at every
       corner (5.8 % of the step, recovering in 9.2 ps, at tt) and the model
       carries it (model_eye_height and model_eye_width in the lane).
   * - R9
     - With a constant-gm tail and ideal resistors the CTLE output common
       mode leaves 0.40-0.50 V at ss and ff.
     - major
     - rx_bias sets the tail from a replica of the load with the same
       rscale.
     - Bench ``ctle`` gives an output common mode of 0.472, 0.448 and
       0.494 V at tt, ss and ff, held by the project's rows
       ctle_common_mode_low and ctle_common_mode_high (schematic).
   * - R10
     - Bench CPU budgets were too low.
     - minor
     - Budgets of 10 minutes a corner for the dac and offset benches.
     - Every command bench prints its CPU seconds and .ci/run prints the
       CPU minutes of the whole run (finding T1).
   * - R11
     - A fixed SST driver cannot hold 50 ohm +-10 % over corners.
     - minor
     - 50 ohm at tt, corner spread stated, write eye at ss budgeted.
     - The model bench measures the SST pull-up and pull-down at every
       corner (49.8/50.3 ohm at tt, 63.7/62.7 at ss, 40.5/41.4 at ff); the
       lane prints the write eye (28.8 mV, 0.40 UI at ss, schematic).

3. Cases of the second reading
==============================

The five cases below were found by reading the plan; where a run exists it
is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Keeping the first code with the fewest errors leaves h1 and Vref at
       the edge of the error-free range when a wide range of codes shows no
       error.
     - major
     - Each of coarse h1, Vref and fine h1 sweeps its whole range and takes
       the middle of the longest run of codes sharing the lowest error
       count.
     - Logic bench cases s1_plateau_middle and s1_plateau_at_sweep_end.
   * - S2
     - No timing is agreed between the routed logic and the transistor demux
       and serialiser, so every row can pass while the assembled slice fails.
     - serious
     - The lane launches t0..t7 and captures q0..q7 with kit flip-flops
       clocked by the slice's own clk2 outputs. The valid windows become the
       flow's I/O constraints.
     - The interface bench (``make interface``) measures the q0..q7 valid
       window and the t0..t7 window that tx_mux84 needs on the schematic at
       ss and ff and writes flow/interface_timing.sdc, which the flow's SDC
       sources, so the flow bench's slacks (rows flow_setup_slack and
       flow_hold_slack) hold the routed logic to them with its own clock
       tree. The lane launches and captures behind a chain of three BUFx2
       that matches the routed tree's insertion delay, with no read or
       write error at tt and ss (build/interface-lane-tt,
       build/interface-lane-ss) and at every corner in the signoff run.
   * - S3
     - One H1 code cannot serve eight slicers whose trim is nonlinear.
     - major
     - Errors are counted for each slicer, identified by phase and previous
       bit, and each slicer gets its own H1 code.
     - Logic bench case s3_unequal_trim, on the hand-written channel
       tests/cases/logic_limit_eye.params (40 mV conditioned eye, 60 mV h1),
       because at the measured corners every slicer's error-free range is
       wider than the fine sweep.
   * - S4
     - The mux latch, closing when ck_k rises, can latch an unsettled slicer
       decision for a 5 mV input.
     - major
     - Each mux latch is clocked from the delayed slicer clock, so it closes
       125 ps after the slicer edge.
     - Built into rx_phase. The window run, whose transition samples sit
       inside +-h1, gives at least 185 ps of stable window with no decision
       error. Bench ``dac`` decides 5 mV in at most 58 ps at codes 0 and 255
       at every corner (rows decision_time_code_0 and
       decision_time_code_255, schematic).
   * - S5
     - The write elastic buffer can start with colliding pointers when the
       read clock starts after reset, and never recovers.
     - serious
     - The TX read pointer is held in reset until a flag from the running RX
       word clock has been synchronised into the TX domain.
     - Logic bench case s5_late_read_clock: read clock four word clocks
       late, no gap or repeat.

4. Findings of the review for logic, model and corners
======================================================

The plan for the logic, the model and the corner benches was reviewed once
more after the first lane, with its measured figures. The five findings are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At the plan's bench caps, priced at about 1 CPU second a lane UI
       against the measured 7.5, the CI run with its faults would take
       200-340 CPU minutes, 100-170 minutes on two cores.
     - serious
     - Budgets from measured CPU seconds a UI; the whole run within 180 CPU
       minutes, aiming at 150; the dac bench measures bit weights, end codes
       and major-carry steps; the lane at 3 CPU seconds a bit or less.
     - The CPU minutes that .ci/run prints, and each bench's cpu_seconds.
       In the CI run of f2878e8 the lane deck cost 2.2 CPU seconds a bit
       at tt, 2.0 at ss and 3.5 at ff, the dac bench 38-43 CPU seconds a
       corner (7 under its fault, which stops once a step fails) and the
       offset bench 247-286, on a lightly loaded machine; the parts over
       budget in this or earlier runs are listed in ``signoff/pending``.
   * - T2
     - A coarse h1 step at -128 saturates every sn code and fails training,
       and a pinned offset search ends done with the offset uncorrected.
     - serious
     - A saturating sweep step is skipped for that slicer and scored as all
       errors; CLIP and the fail status come only from the final applied
       codes or a search ending at an end code.
     - Logic bench cases t2_zero_offset (done, no clip) and
       calibration_beyond_trim (fail status inside the time-out).
   * - T3
     - The first cut's trim of 0.91 mV a code (+-116 mV) clips the R5 case.
     - serious
     - The plan's floor of +-200 mV at the CTLE output at every corner,
       held by a row of the project's own; the R5 case on the measured
       transfer of the corner.
     - Bench ``dac``, rows trim_range_positive and trim_range_negative
       (240-249 mV at tt, ss and ff, schematic); logic bench cases
       r5_trim_range_high and r5_trim_range_low on the ss transfer.
   * - T4
     - Trip code minus applied code in the lane measures only H1 and the
       search's round trip, not the slicer's threshold in data mode.
     - moderate
     - After training, a search of the pad level at the trained OFFSET codes
       with H1 = 0 gives each slicer's remaining threshold in mV.
     - The lane at tt, ss and ff prints threshold_mv_0..7; the largest is
       1.6, 2.2 and 2.6 mV (schematic, mismatch seed 1).
   * - T5
     - A larger hold capacitor alone leaves the kickback at 3.3-3.75 mV
       against the 3 mV budget.
     - moderate
     - Neutralising capacitance from each integration node to the opposite
       slicer input, hold capacitors kept at 5 fF.
     - Bench ``dac``, row slicer_kickback: 1.50, 1.71 and 1.04 mV at tt, ss
       and ff (schematic).

5. Findings of the review of the second tap and the budgets
===========================================================

The plan's second unrolled tap, long-reach channel, reset style of the logic
and run budgets were reviewed after the specification was met in CI. The six
findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Phases 0 and 2 (and 1 and 3) are each other's d(k-2), so a pass on
       one slicer of a phase cannot force the pre-select of the other; in an
       event model 33-36 % of slicers ended above 8 mV.
     - serious
     - rx_tap2_select gets a force input that the logic drives while
       cal = 1; eight passes, 2,304 word clocks.
     - *waiting*: a logic bench case with same-sign and mixed-sign offsets
       on all sixteen slicers, every OFFSETn within one code of the model's
       ideal code; the residual-offset row in the lane's threshold search.
   * - U2
     - The budgets lay below the measured rates, and the two-tap deck is
       1.37 times the one-tap deck, so the run would take 227-239 CPU
       minutes.
     - serious
     - Budgets from measured rates; the whole run within 150 CPU minutes
       with a packed 2-core wall time of 120 minutes or less; long-reach
       lanes in CI only as far as that allows.
     - For today's content, the CPU minutes that .ci/run prints and each
       bench's CPU seconds, tabled in the README's run-cost section: 71.7
       CPU minutes in the CI run of f2878e8 on a lightly loaded machine,
       within the aim of 120, and 141.4 in that of def467e on a loaded one;
       the same work has varied by up to a sixth between runs on one day
       and by half between machine loads, and the parts over budget are
       listed in ``signoff/pending``. *waiting* for the
       two-tap decks, which are priced before the default mode changes.
   * - U3
     - Registers without a reset leave t0..t7 and ERRORS unknown after
       reset, a zero PRBS7 seed streams a constant in Verilator, and a
       divider held in reset gives its domain's synchronous resets no edge.
     - major
     - Synchronous reset on every register behind an output, a non-zero
       PRBS7 seed on reset and enable, a reset synchroniser for each
       divided domain released two of its edges after its divider starts.
     - The Icarus reset test reads every register address after reset, so
       ERRORS and the trim codes are sampled before any start, and finds no
       unknown output; unit tests build it on copies of rtl/ with the reset
       of ERRORS, the stream stage or the sequencer state removed, and each
       copy reports unknowns. The logic bench's transmit cases
       (r4_elastic_buffer, s5_late_read_clock) require t0..t7 to match
       PRBS7 bit for bit.
   * - U4
     - With three partner slicers deciding alike on the shared hold node
       the kickback reaches 3.0-5.4 mV against 3 mV.
     - major
     - d(k-2) gates the slicer clocks, so only the two pre-selected
       slicers evaluate.
     - *waiting*: the dac bench's kickback figure with the partner deciding
       alike, at every corner.
   * - U5
     - 100 mV offset, 80 mV h1 and 25 mV h2 need 205 mV of trim against a
       200 mV floor.
     - moderate
     - The project's trim floor rises to 210 mV; the R5 logic case adds
       h2 = 25 mV.
     - *waiting*: the project's trim-range rows at 210 mV on the dac bench
       at every corner, and the R5 case with h2. The coverage of today's
       trim with the measured raw offset is in
       doc/notes/frontend-offset-systematic.md.
   * - U6
     - With sixteen slicers a clip on slicers 8-15 sets no CLIP bit, and
       there are no H2 registers.
     - moderate
     - CLIP of 16 bits, OFFSET0..15, H1_0..15, H2_0..15, STATUS naming a
       slicer up to 15.
     - *waiting*: a logic bench case where calibration fails on a slicer
       above 7, ending with the fail status and its index.

6. Findings of the benches
==========================

Two findings came from the project's own runs after the reviews, as listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Trim steps of one slicer at its end codes reached 4.90 mV with slow
       devices at 0 °C.
     - serious
     - Trim unit of 4.8 aF instead of 6 aF.
     - Bench ``dac_ends``, row trim_end_step and its two cold rows:
       3.27 mV at most.
   * - B2
     - The documents let a reader take calibration as holding over
       temperature and the read eye width as seen by the slicers.
     - moderate
     - Both limits stated.
     - No run; README section 3 and datasheet section 5.2 state them.
