.. ==============================================================================
.. design_review.rst  review findings against the plan and their coverage
.. ==============================================================================

=====================
gisdq design review
=====================

1. Scope
========

The plan was reviewed before any circuit was designed, by reading and
arithmetic only. A second reading of the plan added five cases (S1 to S5).
Each finding below states the failing case, its severity, the fix taken into
the plan, and the test or run that covers it. A finding marked *waiting* has
its fix in the plan but its covering run belongs to a part that is not built
yet; each such run is listed in ``signoff/pending``.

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
     - *Waiting* for the logic bench (same-sign and mixed-sign model
       offsets, every OFFSETn within one code).
   * - R2
     - Static muxes in a ring of four let a late decision overwrite a settled
       one; the retime window fell to 22-52 ps at ss.
     - serious
     - A latch behind each mux, transparent while its phase's slicers
       evaluate.
     - Latch built into rx_dfe_mux. The four-phase rx_top run (bench
       ``window``, row decision_window) gives a shortest d_k stable window
       of 189 ps at ss and 215 ps at ff against 120 ps (schematic).
   * - R3
     - The h1 search needs a checker lock on an eye that is closed before h1
       is applied.
     - serious
     - Tolerant lock (seven-bit seed, at most 4 errors in 64), order coarse
       h1, Vref, fine h1.
     - *Waiting* for the logic bench case at the ss model parameters.
   * - R4
     - A four-entry flow-controlled transmit FIFO stalls a continuous stream.
     - serious
     - Eight-entry elastic buffer, pointers four apart, never stalls.
     - *Waiting* for the logic bench case of 1,000 words at three phase
       offsets.
   * - R5
     - The trim range cannot hold 3.5 sigma offset, 80 mV h1 and the Vref
       error together.
     - major
     - 5-bit rx_vref takes the Vref error; slicer trim of at least
       +-200 mV; clip bit.
     - rx_vref built. *Waiting* for the dac bench and the logic clip case.
   * - R6
     - Codes trained on the model were never tried on transistors with
       mismatch.
     - major
     - The lane runs one fixed mismatch seed, with a trip-code search on its
       own slicers feeding the model.
     - *Waiting* for the model and the mismatch lane. The first lane runs
       without mismatch at offset code 128.
   * - R7
     - The planted CTLE fault could not move a model row.
     - major
     - train_word_clocks printed only on a clean finish; the fault exchanges
       the CTLE output ports.
     - *Waiting* for the model and the training_time fault.
   * - R8
     - A reconnecting T/H pulls the CTLE output toward the bit two UI old at
       the eye centre.
     - major
     - CTLE output resistance of at most 200 ohm; hold pair shorted after
       the slicers latch; dip budget of 15 % of the eye.
     - Bench ``ctle`` gives 172, 197 and 147 ohm at tt, ss and ff (row
       ctle_output_resistance). rx_phase shorts the hold pair after a delay
       longer than the slowest decision. The lane's read eye at the CTLE
       output includes the dip. *Waiting* for the rx_th dip bench.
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
     - The lane prints its CPU seconds a bit; the other benches are
       *waiting*.
   * - R11
     - A fixed SST driver cannot hold 50 ohm +-10 % over corners.
     - minor
     - 50 ohm at tt, corner spread stated, write eye at ss budgeted.
     - *Waiting* for the tx_sst DC bench; the lane prints the write eye.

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
     - *Waiting* for the h1 search in the logic and its bench case.
   * - S2
     - No timing is agreed between the routed logic and the transistor demux
       and serialiser, so every row can pass while the assembled slice fails.
     - serious
     - The lane launches t0..t7 and captures q0..q7 with kit flip-flops
       clocked by the slice's own clk2 outputs. The valid windows become the
       flow's I/O constraints.
     - The lane at tt. *Waiting* for the flow's I/O constraints.
   * - S3
     - One H1 code cannot serve eight slicers whose trim is nonlinear.
     - major
     - Errors are counted for each slicer, identified by phase and previous
       bit, and each slicer gets its own H1 code.
     - *Waiting* for the h1 search and the dac bench's transfer.
   * - S4
     - The mux latch, closing when ck_k rises, can latch an unsettled slicer
       decision for a 5 mV input.
     - major
     - Each mux latch is clocked from the delayed slicer clock, so it closes
       125 ps after the slicer edge.
     - Built into rx_phase. The window run, whose transition samples sit
       inside +-h1, gives at least 189 ps of stable window with no decision
       error; the 5 mV decision at the end codes is *waiting* for the dac
       bench.
   * - S5
     - The write elastic buffer can start with colliding pointers when the
       read clock starts after reset, and never recovers.
     - serious
     - The TX read pointer is held in reset until a flag from the running RX
       word clock has been synchronised into the TX domain.
     - *Waiting* for the logic bench case with a late read clock.
