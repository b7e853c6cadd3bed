Design review findings
======================

The review of the plan found twelve faults (R1 to R12), and a second reading
of the plan and the specification added six cases (S1 to S6), whose
severities are our own reading. This table keeps, for each, its severity,
the fix we build, and the test or run that covers it. Where the covering
part does not exist yet, the step of the plan that adds it is named, and
the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 18 36 40

   * - #
     - Severity
     - Fix
     - Covered by
   * - R1
     - blocks a requirement
     - The register steps on the comparator's ready signal (the OR of the two
       output inverters), a few nanoseconds after the decision, not on the
       falling clock edge.
     - Not built yet. Step 2 (loop predictor over 0.1 to 1 mA at all corners,
       entered from reset, 0.1 mA and 1 mA) and step 3 (regulation bench at ff
       and ss, setup-margin bench of the register). The comparator of step 1
       has the two equal output inverters that the ready OR needs.
   * - R2
     - blocks a requirement
     - The noise bench finds the trip point with the noise off, then counts
       decisions at two differences about it and takes
       sigma = (dV2 - dV1) / (probit(p2) - probit(p1)); a share outside 0.05
       to 0.95 fails the run.
     - ``tests/noise.test``: noise-offset-plus and noise-offset-minus (1 mV in
       series with the input leaves sigma within 10%), noise-doubling;
       ``tests/stats.test``: the 0.05 and 0.95 edges, both orders, wrong
       sense; the spec row comparator_noise in ``signoff run``.
   * - R3
     - blocks a requirement
     - The noise bench runs the comparator alone, measures its integration
       time at the trip point and steps the ``trrandom`` source at half of it
       or less; the source carries the ``.noise`` power up to 1/(2 step).
     - ``tests/noise.test``: noise-step, noise-step-halving (less than 10%
       change), noise-static-transient. The point count of the whole-block
       bench with and without the source is for step 3.
   * - R4
     - blocks a requirement
     - The predictor takes its current map from a DC run of the extracted
       switch array and runs in the regulation bench's post script on that
       run's inputs, and prints the ripple at +-1% of the map.
     - Not built yet. Step 2 (predictor core) and step 4 (comparison with the
       regulation bench at 490, 500 and 510 uA at all corners).
   * - R5
     - blocks a requirement
     - Whole-block benches start near their operating point with ``.ic`` on
       the register outputs and VOUT, settle 16 periods and measure 32; KLU,
       about 1 ns maximum step; the budget is kept in core-minutes.
     - Not built yet (step 3, the timed extracted regulation run). The CPU
       time of the comparator runs, the sign-off and ``make test`` is in
       ``doc/measurements.rst``.
   * - R6
     - costs time
     - Bench loads carry nothing at 0 V.
     - Not built yet (step 3, the start-up test from ``rst_n`` at 1 mA).
   * - R7
     - blocks a requirement
     - The centroid check takes the quad from the extracted positions alone:
       four units in one row, adjacent at one pitch, in the drawn order A B B
       A (or its mirror), a dummy one pitch beyond each end, and equal
       centroids.
     - ``tests/centroid.test`` (clean quad passes; the moved pair, a unit
       moved by one pitch and a swapped pair fail, each with the two devices
       given in both orders; missing and garbled extraction fail);
       ``tests/layout.test`` on the real layout and on the patched one; the
       ``[[fault]]`` centroid_pair_moved in ``signoff run``.
   * - R8
     - blocks a requirement
     - The regulation bench starts the ripple point in the predictor's worst
       state; a missed half-capacitor fault stays pending with its figures.
     - Not built yet (step 3, the half_mim_fingers fault on the ripple row).
   * - R9
     - costs margin
     - The read-timing bench runs the regulator at 0.1, 0.5 and 1 mA and
       places reads at several ripple phases, the trough among them.
     - Not built yet (step 6).
   * - R10
     - costs time
     - The kit table carries the flip-flop polarity and the boundary
       constants.
     - Not built yet (step 7, a test of the SG13G2 netlist's tie nets and the
       SG13G2 start-up test).
   * - R11
     - costs time
     - The matching study puts its 40 pairs in one deck, each instance drawing
       its own mismatch; the comparator candidates run in one pool.
     - ``tests/matching.test`` (one-deck sigma against 40 separate seeded
       runs); ``time hakdropsizer size`` in ``doc/measurements.rst``. The unit
       sweeps with the temperatures in one session are step 2.
   * - R12
     - costs margin
     - The controller and switch rows sit under the capacitor array.
     - Not built yet (step 3, the area stretch row).
   * - S1
     - blocks a requirement
     - The comparator's offset target comes from the VOUT budget: three sigma
       plus the loop's worst mean error (12 mV, the review's loop model)
       within the 20 mV error limit gives 2.67 mV. The input pair is sized
       for 80% of it and the latch devices are enlarged to 2 um by 0.3 um;
       the 8 mV row stays. The 1 mA trough budget (three sigma plus the
       trough within 30 mV) waits for the regulation bench.
     - The project's rows comparator_offset_budget and
       comparator_offset_corners (40 samples at every corner) in ``signoff
       run``: 1.61 to 1.99 mV in the CI run of commit 2360888;
       ``tests/comparator.test`` comparator-offset-target. The trough budget
       is the project's row offset_trough_budget, pending (step 3).
   * - S2
     - blocks a requirement
     - The offset search changes the input source with ``alter`` and never
       resets, so one mismatch draw holds through it. ngspice 45 also keeps
       the draw across ``alterparam`` and ``reset`` under a fixed seed.
     - ``tests/offset.test``: a planted offset of either sign is recovered on
       the plain circuit and on a mismatch sample; the same seed repeats;
       offset-reset-holds.
   * - S3
     - costs margin
     - The replica count is to be chosen with fixed-seed mismatch on the
       accessed and replica cells, so that the mean swing less three sigma of
       swing and offset combined stays positive.
     - Not built yet (step 6); pending.
   * - S4
     - blocks a requirement
     - The start-up test is to require all 64 gates high while ``rst_n`` is
       low from a mixed code, and mean VOUT within 20 mV of VREF after
       release.
     - Not built yet (step 3); the project's rows startup_gates_off,
       startup_vout_min and startup_vout_error are pending.
   * - S5
     - blocks a requirement
     - The pre-layout ``predict`` table is to be saved with the sizing and
       compared with the benches in both prediction rows; the extracted-map
       comparison stays as a diagnostic.
     - Not built yet (steps 2 and 4); pending.
   * - S6
     - blocks a requirement
     - The CI budget is to be allocated across all three configurations and
       their faults before step 3.
     - Still open. It is no sign-off item, so it cannot stand in
       ``signoff/pending``, where each row must cover a failing item; the
       comparator's CPU times and the open allocation are in
       ``doc/measurements.rst``.
