Design review findings
======================

The review of the plan found twelve faults (R1 to R12), and a second reading
of the plan and the specification added six cases (S1 to S6), whose
severities are our own reading. The review of the regulator's schematic
found a model defect under the delay chain (M1), the review of the
revised plan five more faults (T1 to T5), the review of the extraction
and budget revision five more (U1 to U5), and the review of the
layout-in-CI revision five more (V1 to V5); U6 to U10 are findings of
our own study. This table holds, for each
finding, the failing case, its severity, the fix we build or the reason for
none, and the test or run that covers it. Where the covering part does
not exist yet, the step of the plan that adds it is named, and the item
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 27 12 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Half a period of loop delay between the decision and the register step
       gave several stable limit cycles and 44.5 mV of ripple at ff 125 C and
       500 uA in the review's loop model, and -23.6 mV of mean error at ff
       -40 C and 100 uA.
     - blocks a requirement
     - The register steps on the comparator's ready signal (the OR of the two
       output inverters), a few nanoseconds after the decision, not on the
       falling clock edge.
     - In part. ``tests/predictor.test``: predictor-r1-ripple and
       predictor-r1-error read the predictor's saved table of the sized unit
       (update 5 ns after the decision, each load entered from reset, 0.1 mA
       and 1 mA). In the build of 2026-12-21 the ripple at 0.5 mA is 8.3 to
       11.0 mV at the five corners and the mean error lies within 6.7 mV from
       0.1 to 1 mA. The controller clocks the register from the ready OR
       through a chain of delay cells (the Regulator notes). On the schematic
       with two delay cells the regulation bench (``signoff run`` in the CI
       run of 3e3f4fe, five corners, 0.1, 0.5 and 1 mA) gave 22.5 to 37.5 mV
       of ripple at 0.5 mA and a mean error within 11.4 mV at 0.5 and 1 mA,
       but -21.1 mV at ss -40 C and 0.1 mA, which missed the row and stood
       in ``signoff/pending``; the predictor gave -6.6 mV there. With three
       delay cells and a PWL clock (the Regulator notes) the CI run of
       325508d gives 19.9 to 30.3 mV of ripple at 0.5 mA and a mean error of
       -2.5 to +4.0 mV at every corner and load, +0.08 mV at ss -40 C and
       0.1 mA. We have not separated whether the earlier -21.1 mV came from
       the shorter chain, from a clock edge that the solver stepped over
       (the check that now voids such a run did not exist then) or from
       another limit cycle.
       The register-timing bench (rows register_setup and register_capture,
       five corners) found with two delay cells a setup margin of -0.046 ns
       at ss -40 C with 32 bits wrong (``hakdropsizer bench
       register_timing`` under ``signoff``'s variables, 2026-12-22), so the
       chain now has three. With three, ``signoff sim`` on the schematic
       gave 0.21 ns at ss -40 C to 0.75 ns at tt and no bit wrong, as
       did the CI run of 325508d, but the ss figures rested on the model
       defect M1. With three ``clkdlybuf4s50_1`` stages the ``signoff
       run`` of the Regulator notes gives 0.64 ns at ff -40 C to 0.88 ns
       at ss 125 C, no bit wrong, and mean errors of -2.5 to +4.0 mV at
       every corner and load.
       ``tests/register_timing.test`` timing-no-delay-chain applies a patch
       that clocks the rows from ``ready`` to a copy and reads -0.29 ns at
       ff 125 C; the same file checks the margin's arithmetic (zero, 1 ps
       past, both orders of the last data and the first clock, either
       decision the worse) and compares both paths with the kit's Liberty
       sums at tt (timing-liberty-hand) and at ss -40 C
       (timing-liberty-hand-ss-cold, a listed miss: the data path is 0.62
       of its sum).
   * - R2
     - Sigma was read from one input difference as dV / probit(p), which mixes
       offset into noise. An extracted comparator with -0.7 mV of offset and
       1.4 mV of noise reads 0.7 mV and passes, and one with +0.5 mV of offset
       and 0.6 mV of noise reads 2.1 mV and fails.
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
     - Against a comparator that integrates for about 100 ps, a source stepping
       every 1 ns showed 0.45 mV of noise where 1.41 mV was due. The
       static-case test did not catch it because it took ``.noise`` over the
       same bandwidth.
     - blocks a requirement
     - The noise bench runs the comparator alone, measures its integration
       time at the trip point and steps the ``trrandom`` source at half of it
       or less; the source carries the ``.noise`` power up to 1/(2 step).
     - ``tests/noise.test``: noise-step, noise-step-halving (less than 10%
       change), noise-static-transient. The point count of the whole-block
       bench with and without the source is for step 3.
   * - R4
     - At ff 125 C and 500 uA, unit currents scaled by 0.98, 1.00 and 1.02 gave
       25.7, 44.8 and 27.3 mV of ripple, an error of -43% to +79% for a 2%
       error in the unit table. With noise present the ripple also grew with
       the window (31 mV over 50 periods, 47 mV over 1,000).
     - blocks a requirement
     - The predictor takes its current map from a DC run of the extracted
       switch array and runs in the regulation bench's post script on that
       run's inputs, and prints the ripple at +-1% of the map.
     - In part. The predictor core prints the ripple at 99% and 101% of its
       map, and the sizing ranks the candidate units by their worst ripple
       over the corners and over those three maps, so that no size wins on a
       mode that a 1% error of the table would lose (``tests/switches.test``,
       the Unit switch and loop predictor notes). ``tests/predictor.test``
       predictor-deck compares the predictor with a behavioural ngspice deck
       of the same loop. The regulation bench's post step now runs the
       predictor on the run's own inputs, its map from a run of the same
       netlist with the register held at the run's code (1.0 to 1.5% above
       the unit table at VREF), and judges its ripple in ripple_prediction:
       0.12 to 0.58% on the schematic and 0.58 to 1.51% on our extraction at
       0.5 mA at the five corners (the Regulator notes, "The predictor on the
       run's own inputs"; ``tests/runprediction.test``, and prediction-short
       and kick-against-run in ``tests/regulation.test``). The runs at 490
       and 510 uA have not been made.
   * - R5
     - A schematic-level deck of the 64 slices and units with 100 pF cost 58 s
       of CPU per simulated microsecond, and a run from reset climbs for 5.5 us
       at 1 mA before it settles. The runs that the locked table asked for came
       to about 350 core-minutes against 60 minutes of CI.
     - blocks a requirement
     - Whole-block benches start near their operating point with ``.ic`` on
       the register outputs and VOUT, settle 16 periods and measure 32; KLU,
       about 1 ns maximum step; the budget is kept in core-minutes.
     - In part. The regulation bench (``hakdropsizer bench regulation``,
       the Regulator notes) starts each corner and load from the predicted
       state with ``.ic`` on VOUT, the 64 gate nets and the storage nodes
       inside every flip-flop, settles 4 periods and measures 32, with Gear,
       KLU, abstol 1e-10, 1 Tohm from every node to ground (U3) and a 10 ns
       longest step. The trials that set these
       and the cost of each run are in the Run times notes, and ``signoff
       run`` judges every regulation row on the schematic at the five
       corners (CI run of 3e3f4fe: 14,364 s of CPU for the fifteen runs). The extracted run is step 3's last part.
   * - R6
     - With every switch held off by ``rst_n``, an ideal current sink drew VOUT
       down to -2.16 V before the code caught up.
     - costs time
     - Bench loads carry nothing at 0 V.
     - In part. The regulation bench's load is ``v(level)`` amperes above
       0.2 V and falls linearly to nothing at 0 V; the 0.1 mA run's step to
       1 mA drives VOUT into that region at every corner (``signoff run``,
       regulation at 0.1 mA, in the CI run of 3e3f4fe: VOUT falls 1.44 to
       1.47 V below VREF, to about 0.03 to 0.06 V, and recovers). The start-up test from ``rst_n`` at 1 mA is
       the next part of step 3.
   * - R7
     - In an A B B A quad at pitches 1 to 4, one A and one B unit moved
       together by 10 pitches leave both centroids at 7.5. A quad taken as the
       bounding box of the extracted units, or read from the generator, moves
       with the patch and hides the fault.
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
     - With the half-period update, halving the capacitor lowered the ripple at
       ff 125 C from 44.5 to 16.5 mV and the fault went unseen. With the
       ready-clocked update the 50 pF copy reaches 41.1 mV at ff -40 C only
       from its worst entry state, and a missed ``[[fault]]`` blocks a release.
     - blocks a requirement
     - The regulation bench starts the ripple point in the predictor's worst
       state; a missed half-capacitor fault stays pending with its figures.
     - In part. The regulation bench starts each run in the predictor's worst
       entry state for its corner and load. The capacitor count is one value
       of ``capacitor::size``, which the schematic and the capacitor array's
       layout take (``tests/fault_patches.test``). The ``half_mim_fingers``
       fault is planted on the schematic, and it is missed: in ``signoff run
       --only faults`` of 2026-12-23 the ripple at 0.5 mA with 27 units was
       13.3 to 32.5 mV (ss -40 C the highest) against 40 mV, as the
       predictor expected (at most 34.5 mV). It runs at a release only,
       because its five serial runs take about 25 minutes, and it stands in
       ``signoff/pending``. On our extraction of the patched layout (the
       fault's build, then ``signoff sim`` of the ripple row at each corner
       with the layout named, 2026-12-24) it was missed as well: 12.7 to
       31.0 mV, with the figures in its pending row.
   * - R9
     - The replica bench ran the regulator only at 500 uA, where the loop model
       gives 24 to 53 mV of ripple, against 43 to 226 mV at 100 uA. The swing
       VDD/(2k) follows the supply at the read, and the margin of k over k+1 is
       at most 4.8 mV at k = 12.
     - costs margin
     - The read-timing bench runs the regulator at 0.1, 0.5 and 1 mA and
       places reads at several ripple phases, the trough among them.
     - Not built yet (step 6).
   * - R10
     - The SG13G2 library has only reset flip-flops, so after reset ``Q_N`` is
       1 and every switch is off. An up step shifts in the sky130 constant 0 at
       bit 0, which leaves ``Q_N`` at 1, and the code stays at all-off.
     - costs time
     - The kit table carries the flip-flop polarity and the boundary
       constants.
     - In part. The controller takes its flip-flop, the pin that drives the
       gates and the stored level that turns a switch off from the kit
       table, and derives both constants from that level.
       ``tests/regulator.test`` controller-neighbours and
       controller-constants check the sky130 netlist, and
       controller-opposite-polarity a kit table whose flop has only a reset
       and drives the gates from ``Q_N``: the constants swap and the chain
       runs on ``Q``. The SG13G2 netlist and its start-up test are step 7.
   * - R11
     - Each ngspice start spent 8 to 30 s of CPU loading the kit. A 40-run pair
       Monte Carlo and the unit sweeps at five corners and three temperatures
       took 20 core-minutes or more, against the 5 minutes allowed for
       ``hakdropsizer size``, which CI runs several times.
     - costs time
     - The matching study puts its 40 pairs in one deck, each instance drawing
       its own mismatch; the comparator candidates run in one pool. Every
       deck reads the kit's model section as includes, which takes 0.2 s of
       CPU per start against 6 s through ``.lib``.
     - ``tests/matching.test`` (one-deck sigma against 40 separate seeded
       runs); ``time hakdropsizer size`` on two cores in the Run times notes
       (134 s with ``taskset -c 0,1`` on the slower machine, working tree of
       a25fb5c).
       The unit sweeps run as five ngspice sessions, one per process corner
       with the three temperatures looped inside, for all 472 sizes of the
       grid (``tests/switches.test`` switches-deck).
   * - R12
     - For 100 pF at 2.0 fF/um2 and 0.19 fF/um of perimeter, 55 units of 30 by
       30 um are needed, about 247 by 216 um. With the rows, switches and
       comparator beside the capacitor the block comes to about 64,000 um2,
       above the 60,000 um2 area row.
     - costs margin
     - The controller and switch rows sit under the capacitor array.
     - In part. The tool computes the count from the kit generator's
       coefficients: 55 units, trimmed to 29.97 um for 100.05 pF
       (``tests/regulator.test`` capacitor-hand). The controller
       (241.09 by 39.90 um) and the switch row (228.16 by 35.55 um), both on
       li1 to met2 only, stack to 241.09 by 75.45 um inside the capacitor
       array's drawn outline of 254.64 by 221.39 um, which ``hakdropsizer
       layout`` prints in ``floorplan.rpt`` (``tests/layout_controller.test``
       layout-controller-floorplan and -layers, ``tests/layout_capacitor.test``).
       The controller and the switch row pass DRC, LVS and extraction in the
       ``signoff run`` of the working tree of caf205c (2026-12-23) and in the
       CI run of caf205c, and the capacitor array in the CI run of 88eb54e.
       The area row waits for the whole layout, pending.
   * - S1
     - A comparator with 8 mV sigma passes the offset row, but with zero
       nominal mean error the 20 mV limit is only 2.5 sigma, and about 1.2% of
       parts miss vout_error. At 1 mA a nominal trough 17 mV below VREF passes
       load_1ma yet leaves 13 mV (1.6 sigma), and about 5% of parts fall below
       1.47 V while every row passes.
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
       is the project's row offset_trough_budget, and the mean error with
       three budgeted sigmas is its row error_offset_budget (the regulation
       bench's error_budget_mv within 20 mV at every corner and load;
       ``tests/regulation.test`` figures-error-budget), beside
       comparator_noise_budget, which holds the comparator's noise at every
       corner to the sigma that the bench injects.
   * - S2
     - A search that moves the input with ``alterparam`` and ``reset`` may draw
       new mismatch at every step. With a true sigma of 10 mV the fresh draws
       pull a bisection over +-40 mV back toward zero and the samples give
       about 7 mV. The 8 mV row then passes when it should fail, and does so
       repeatably under the fixed seed.
     - blocks a requirement
     - The offset search changes the input source with ``alter`` and never
       resets, so one mismatch draw holds through it. ngspice 45 also keeps
       the draw across ``alterparam`` and ``reset`` under a fixed seed.
     - ``tests/offset.test``: a planted offset of either sign is recovered on
       the plain circuit and on a mismatch sample; the same seed repeats;
       offset-reset-holds.
   * - S3
     - At VDD 1.5 V and an offset bound of 60 mV, k = 12 gives 62.5 mV of swing
       and is taken over k = 13 (57.7 mV). An accessed cell with 10% less read
       current brings the swing to 56 mV, below the bound, while the goal still
       reads +2.5 mV.
     - costs margin
     - The replica count is to be chosen with fixed-seed mismatch on the
       accessed and replica cells, so that the mean swing less three sigma of
       swing and offset combined stays positive.
     - Not built yet (step 6); pending.
   * - S4
     - A register that stays all off after ``rst_n`` rises leaves VOUT at 0 V,
       where the load draws nothing, and the one start-up check (VOUT never
       below -0.1 V) passes. A generator that ties ``SET_B`` high in every
       slice also passes LVS, the regulation rows from their ``.ic`` states and
       start-up, and the chip then powers up with an arbitrary set of switches
       on.
     - blocks a requirement
     - The start-up test is to require all 64 gates high while ``rst_n`` is
       low from a mixed code, and mean VOUT within 20 mV of VREF after
       release.
     - The start-up bench (the Regulator notes) judges the project's rows
       startup_gates_off, startup_vout_min and startup_vout_error at tt and
       1 mA. The CI run of 325508d gives on the schematic 64 gates off, a
       lowest VOUT of -0.06 mV and -0.20 mV of mean error after a climb of
       49 periods. The fault set_b_tied_high in the sign-off
       configuration ties ``SET_B`` to the constant high net in every slice
       of a copy but each row's top one (which keeps ``rst_n``, so that the
       patched layout still draws the net through every row) and must fail
       startup_gates_off. In the CI run of 325508d it
       did, with no gate off (32 s for the faults check).
       ``tests/startup.test`` checks the figures: the 0.9 ``vccd`` threshold
       from both sides, a gate on at either end, the window's place, 20.1 mV
       above and below VREF, a regulator whose code never leaves 0 (-1500 mV)
       and missing or garbled values. The rows stay pending until the
       layout exists.
   * - S5
     - With the predictor's map taken from a DC run of the extracted switch
       array, the predicted maximum load and the dropout bench measure the same
       current and agree by construction. A pre-layout prediction of 1.35 mA
       against 1.15 mA extracted (17% off) would still pass load_prediction,
       and the ripple row is fed the run's measured delay, noise and start
       state, which a user of ``predict`` does not have.
     - blocks a requirement
     - The pre-layout ``predict`` table is saved with the sizing
       (``build/NAME/prediction.tcl``), to be compared with the benches in
       both prediction rows; the extracted-map comparison stays as a
       diagnostic.
     - In part. ``tests/predictor.test`` predictor-table-saved checks that
       the build saves one table a corner. The dropout bench compares the
       sizing table's maximum load with its own figure at every corner (row
       load_prediction), within 2.0 to 2.7% on the schematic (CI run of
       325508d). The ripple row follows the later plan step (step 4, first
       part): ripple_prediction judges the predictor on the run's own inputs,
       and the bench prints the saved table's ripple and its error beside it
       (``table_ripple_mv``, ``table_error_pct``) without judging them. At
       0.5 mA on the schematic that error was 3.8 to 17.1% at four corners
       and 133.6% at ss 125 C, where the table predicts the four-period mode
       (19.11 mV) and the bench runs in the two-period one (8.18 mV; the
       Regulator notes). The figure that a user of ``predict`` has is the
       table's design figure, the worse mode within the map's uncertainty
       (``design_mv``), by which the sizing ranks its units: at 0.5 mA it
       bounds the bench at every corner on the schematic and on our
       extraction but at ff 125 C on the schematic, 22.99 against 23.88 mV
       (the Unit switch and loop predictor notes, "The design figure";
       ``tests/predictor.test`` predictor-design-bounds-bench at tt). That
       shortfall stands in ``hakdropsizer:part:loop_predictor``.
   * - S6
     - A 2-core machine has 120 core-minutes in the 60 minutes of CI. The items
       of the plan already add to 110 core-minutes, and about 45 more for the
       timer bring the total to 155 core-minutes, or 78 minutes on 2 cores. The
       plan has no step that removes the excess.
     - blocks a requirement
     - Costs are counted in reference runs (one ``comparator_offset`` sample
       at tt on the schematic, which ``make test`` runs first), and
       ``make test`` prints every part's cost in seconds and in reference
       runs. The whole ``make test``, all three configurations with every
       fault, is held to 1,800 reference runs. The comparator configuration
       was cut from about 1136 to about 465 reference runs by reading the
       kit's sections as includes, by longest time steps set in trials, and
       by decision counts that match the power each figure needs.
     - Open. The budget table of the Run times notes, with the CI runs of
       7890163 (before) and ebc836c (after) and the timed regulation runs.
       The comparator misses the plan's line of 450 by about 15 reference
       runs. The regulation bench shares one run per corner and load
       between all its rows, appends the load and VIN steps to the binding
       runs at 0.1 and 0.5 mA, settles 4 periods instead of 16 and shortens
       the window after the VIN step to 16 periods. Its fifteen runs still
       cost 14,364 s of CPU in the CI run of 3e3f4fe (1,750 to 2,640
       reference runs, by the two reference runs of that CI run), so the
       sky130 configuration alone is above the 1,800 allowed for all three;
       the table says what is left. The plan's line is now 4,000 reference
       runs on 8 cores of the slower machine, 2,700 of them for sky130
       after extraction; the measured shares and the estimates stand at
       the top of the table (T1).
   * - M1
     - The kit's combined library fails BSIM4's parameter check on the
       ``pfet_01v8_hvt`` of W 0.42 um and L 0.5 um in its ss section
       ("Dsub = -0.0586198 is negative"), and with ``ng_nomodcheck``, which
       our decks and ``signoff``'s start-up file set, it gives that device
       82.3 uA at ss -40 C against 18.9 uA at tt 27 C and 15.0 uA in the
       kit's separate corner files. Three ``dlygate4sd3_1`` stages, which
       hold it, made the delay chain fastest at ss -40 C (0.95 ns against
       1.34 ns at tt), and the setup margin of 0.21 ns at that binding
       corner was computed with a chain about three times too fast.
     - blocks a requirement
     - The model check runs every device size of our netlists at tt, ss
       and ff and -40, 27 and 125 C without ``ng_nomodcheck``, beside the
       separate corner files, and the build fails on any model error. The
       delay chain is three ``clkdlybuf4s50_1``, whose devices pass at
       every point. The Regulator notes give the trace and the sizes that
       the check marks.
     - ``make`` runs ``hakdropsizer models``, which prints the table and
       passes on the design with no model error at any of the 18 points;
       ``tests/modelcheck.test`` (models-run-long-hvt: the 0.42/0.5 bin
       fails at the three ss points and is marked 448% above the separate
       files at ss -40 C; models-run-sound: a sound bin passes and lies
       within 15% of the separate files at ss -40 C; the marks just past
       and short of each limit, both orders of the furthest point, missing
       and garbled netlists, logs and currents; ``nokit``).
       The ``signoff run`` of the Regulator notes, on the schematic with
       the new chain, judges the regulation, dropout, start-up and
       register-timing rows at the five corners, and every row is met:
       ready to clock 1.32 ns at tt, 1.55 and 1.59 ns at ss -40 and
       125 C, 1.14 and 1.18 ns at ff -40 and 125 C, a setup margin of
       0.64 to 0.88 ns and no bit wrong; iq at ss 125 C fell by 3.4 to
       3.6 uA, the old cell's rest current there.
   * - T1
     - ``.ci/run`` of 020403c took 4,064 s on one 8-core machine of our
       kind and 2,145 s on another, for the sky130 configuration on the
       schematic alone. The stretch steps at tt only and ``bypass`` remove
       at most about 35% of the regulation runs and 22% of a period, so
       with extraction at 1.5 times the schematic sky130 alone stays near
       3,600 reference runs against its 2,700.
     - blocks a requirement
     - The budget names the reference run as measured on a quiet machine
       and each part's CPU under its own load; the gated row clocks come
       before the controller's layout; the longest runs start first; the
       first extracted run is timed before the faults are planted and the
       shares are set again from it.
     - In part. The stretch steps run at tt alone; ``bypass`` was tried
       and left out (T5); the test files run side by side beside
       ``signoff run``, and ``make test`` prints each part's wall time, CPU
       time and share of the cores. In ``.ci/run`` of 0f806f2 ``make test``
       took 8,666 s of CPU (2,490 reference runs of 3.48 s) and 1,696 s on
       8 cores, 64% of the cores, against 2,344 s for 7594e1d. The budget
       table of the Run times notes estimates the sky130 configuration
       after extraction with its faults at about 4,370 of its reference
       runs against 2,700. The gated row clocks, built since, lowered iq
       at tt and 1 mA from 16.5 to 10.7 uA, but without ``bypass`` (which
       still flips a decision at tt and 1 mA) they cost 20% more a period
       (Run times notes, "Gated rows: the cost of a period"), so they do
       not bring the estimate down. In ``.ci/run`` of 88eb54e, with the
       gated rows, the controller, switch row and capacitor laid out as
       cells and the half-width fault, ``make test`` took 11,332 s of CPU
       (3,314 reference runs of 3.42 s) and 2,430 s on 8 cores, already
       above the sky130 share on the schematic. That stays open until the
       first extracted run is timed and the allocation is redone from it
       (step 3, last part).
   * - T2
     - The regulation bench injects the sizing's 0.27 mV of noise at every
       corner, while the noise row accepts an extracted comparator of up
       to 1 mV, and the ripple rises with noise. The predictor's replay
       would take the run's noise but not the comparator's trip point. The
       mean error has no row that adds the offset budget.
     - blocks a requirement
     - An own row holds the comparator's noise figure at every corner to
       the injected sigma, an own row holds the mean error's magnitude
       plus three budgeted offset sigmas to 20 mV, and the predictor takes
       the trip point measured on the same netlist.
     - Open. To be covered by the rows and replay tests of the loop
       predictor's step (step 4). The offset part is carried today by
       comparator_offset_budget and offset_trough_budget in ``signoff
       run``.
   * - T3
     - The swing at k + 1 replicas is lower by 1/(k + 1) of it, 7.7% at
       k = 12, so a replay check within 10% at tt cannot tell k from
       k + 1, and the light-load trough spans 14 to 60 mV over the corners.
     - blocks a requirement
     - The co-simulation runs at the corner and load where the chosen k
       has the least margin, its own VOUT is replayed into the column
       alone, and the replay error guards the choice of k.
     - Not built yet (step 6, the replica timer); pending as
       ``hakdropsizer:part:replica_count``.
   * - T4
     - The plan failed any size whose ss current exceeds tt or whose ff
       current falls below tt, while ``pfet_01v8_hvt`` W 1.0 L 0.15, in
       most kit cells, reads 139 uA at ff 125 C against 149 uA at tt
       125 C, so no register could be built; and a second opinion at tt
       cannot see the ss defect of M1.
     - blocks a requirement
     - The check fails on a model error only. A wrong corner order or a
       current more than 25% from the separate files is a mark, and each
       marked size in the register's paths or the unit switch gets one run
       of its bench with the separate files. The second opinion is a sound
       size at ss -40 C against the separate files, and the 0.42/0.5 bin,
       which the comparison must mark.
     - ``tests/modelcheck.test`` (models-marks-ss-above,
       models-marks-ff-below, models-marks-tolerance, models-run-sound,
       models-run-long-hvt). On the design the check marks
       ``pfet_01v8_hvt`` W 1.0 L 0.15 (138.8 against 149.2 uA at 125 C,
       36% below the separate files at ff 125 C) and W 0.84 L 0.15, both
       in the register's paths; the register-timing bench at ff 125 C gave
       a setup margin of 0.711 ns with the combined library and 0.649 ns
       with the separate files (``hakdropsizer compare-models``, the
       Regulator notes).
   * - T5
     - A solver setting either keeps every decision of the limit cycle or
       flips one and runs on in another mode (9.4 against 24.7 mV at tt
       and 0.5 mA in the predictor), so a 5% band on the figures cannot
       tell a harmless setting from a mode flip.
     - blocks a requirement
     - ``bypass`` is taken only where the code is the same period by period
       with and without it over the settle and the window at ss -40 C and
       0.1 mA, ff -40 C and 0.5 mA and tt and 1 mA, and the trial is
       repeated on the extracted netlist.
     - The trial of the Run times notes (``signoff sim`` with ``-D
       solver=plain`` and ``-D solver=bypass``, compared by ``hakdropsizer
       compare-codes``): the codes were the same, every bit, over 37 period
       starts at ss -40 C and 0.1 mA and at ff -40 C and 0.5 mA, but at
       tt and 1 mA bypass flipped the decision of period 14 and the mean
       error moved from 1.33 to 0.82 mV. Repeated on our extraction with
       the shunts, ``bypass`` kept every code at the three points and, in
       the start-up run, at all 105 period starts, so the regulation,
       dropout and start-up benches take it; the register-timing bench
       does not, because it moved the setup margin by 56 ps at ss -40 C
       (the Run times notes, "Solver trials on the extraction").
       ``tests/regulation.test``
       (codes-read, codes-bad, codes-compare, codes-report, codes-sense)
       covers the code's reading and comparison.
   * - U1
     - A shorter window can only ease a row: a peak-to-peak or lowest value
       over 16 periods never exceeds the one over 32, so a run that changes
       mode after period 16 would pass.
     - blocks a requirement
     - No lever shortens a window; every window stays 32 periods.
     - The regulation bench's schedule (``tests/regulation.test``) keeps the
       4-period settle and the 32-period window.
   * - U2
     - After extraction sky130 comes to about 17,500 s of CPU with its CI
       faults, SG13G2 to about 14,000 s and the timer to 750 s, against the
       24,500 s that 85% of 8 cores give in an hour.
     - blocks a requirement
     - The overrun is stated; CI prints its wall time and CPU, and the
       levers (one pool, fewer starts, solver settings judged by the codes,
       a lighter start-up climb, the gated SG13G2 register) are tried one
       by one.
     - In part. The levers of the plan's first and third items are built
       (the start-up run with ``bypass``, the half-width fault on the ss
       corners, the register-timing cases in one deck, fewer starts in
       three test files), and CI judges ``dldo`` on its layout:
       ``.ci/run`` of e9210f1 took 3,247 s of wall time and 22,043 s of
       CPU for sky130 and ended with ``SIGNOFF PASS`` (the Run times notes,
       "The CI hour on the layout"). SG13G2 and the timer are not built,
       so ``hakdropsizer:ci:hour`` stands in ``signoff/pending``.
   * - U3
     - The own extraction had no completed second opinion: signoff's "rc"
       of the whole top cell stopped with "timestep too small" inside a row's
       clock gate after 3.5 periods, and cost about six times our period;
       the register-timing bench at ss -40 C gave a setup margin of 0.75 ns
       on the schematic, 0.35 ns with the controller in "c" and 0.15 ns in
       "rc".
     - blocks a requirement
     - The whole regulator is signed off on our extraction, which
       carries Magic's resistance on ``vin``, ``vout`` and the controller's
       nets that span its rows (the direction, the delayed ready, each
       row's direction, gated clock and enable) and the capacitance of
       every net (the Layout notes). On its first form the setup margin at
       ss -40 C was -0.42 ns with three delay stages and 18 bits wrong
       (``signoff sim`` of 6ce6edd), so the chain has six. Every regulation
       run on that form stopped with "timestep too small" at a clock edge,
       as the "rc" run of the plan did; the trials (the Run times notes,
       "The extracted regulator") did not trace it to a node; it went away
       with Sparse 1.3 in place of KLU, with the resistors under 1 ohm
       shorted, or with 1 Tohm from every node to ground, and the benches
       take the last (``rshunt=1e12``). Judged by
       the codes at T5's three points, the shunts move no code on the
       schematic; on our extraction they agree with Sparse 1.3 at tt 1 mA
       and ff -40 C 0.5 mA and part at one decision at ss -40 C 0.1 mA
       (period 5; mean error 1.65 against 2.79 mV). The extraction also
       lacked every node's substrate capacitance (20 to 40% low on the
       row nets against signoff's "c"); it holds it now (11.6 pF against
       11.4 pF). The comparison with signoff's "rc" at T5's points has not
       run.
     - In part. ``signoff run`` with ``-D dldo_layout=... -D
       dldo_extracted=...`` (2026-12-24, outside CI, 4,542 s of wall time on 8 cores) passed
       DRC, LVS and extraction on ``dldo`` and judged every regulator row
       on our extraction at the five corners: all met, the setup margin
       1.50 ns at ff -40 C to 2.06 ns at ss 125 C; ``half_unit_width``
       was caught by max_load, and ``set_b_tied_high`` gave no value there
       until its patch kept ``rst_n`` in every row (the Run times notes).
       Since 8e1a033 every CI run judges ``dldo`` this way; in the CI run
       of e9210f1 every row was met and both faults were caught.
       ``tests/extraction.test`` holds the extraction's capacitance
       against signoff's "c" (ratio 1.02) and its resistances against
       hand figures (two listed misses). The second opinion stands in
       ``signoff/pending`` as
       ``hakdropsizer:part:extraction_second_opinion``.
   * - U4
     - After extraction the 102-period start-up run costs about 1,400 s on
       one core, and ``signoff`` starts it after the locked rows' runs, so it
       is the longest serial chain.
     - blocks a requirement
     - The plan budgets the longest chain beside the total; one pool and a
       lighter start-up climb are the levers.
     - CI prints each part's wall time and ``hakdropsizer run-times`` the
       start-up run's start and end against the bench runs, and the tests
       share one memory-bounded pool with the sign-off. With ``bypass``
       the start-up run took 2,048 s in ``.ci/run`` of e9210f1, started in
       the first wave and ended 630 s before the last bench run (in that of
       8e1a033 ``signoff`` started it 46 s after the first wave). The
       lighter climb was tried
       and rejected: at 0.5 mA the start-up run climbed 25 periods in 875 s
       of CPU against 48 periods in 1,306 s at 1 mA, but its lowest VOUT
       (-0.049 mV) is not the climb's worst (-0.066 mV at 1 mA; the Run
       times notes, "The CI hour on the schematic").
   * - U5
     - The timer's column benches read the VOUT waveforms of the sky130
       regulation runs, so started beside them they fail on a fresh machine.
     - blocks a requirement
     - The timer's benches start after the regulation runs end, and a
       waveform older than the regulator's netlist fails.
     - Not yet: the timer is not built (``rbltimer_sky130`` in
       ``signoff/pending``).
   * - U6
     - Our own finding, from the predictor on the run's own inputs: at ss
       125 C and 0.5 mA on our extraction the run's comparator decided up
       with VOUT 0.90 mV above VREF plus its noise sample, and the run's
       decisions bound its trip point to +1.37 to +1.46 mV. The comparator
       carved out of our extraction gives +1.08 to +1.69 mV at the five
       corners; its schematic gives +0.15 to +0.23 mV and ``signoff``'s
       extraction of the cell, with its coupling kept, +0.10 mV at tt. The
       regulator signed off on our extraction therefore carries about
       1.4 mV of systematic offset that the layout, by the cell's own
       extraction, does not.
     - costs margin (every row is still met; the mean error on our
       extraction is biased up by about the offset)
     - None yet. Lumping ``signoff``'s extraction of the cell to ``vss`` the
       way ours does moves its trip point from +0.10 to +0.57 mV at tt, so
       the lumping of the comparator's coupling is at least part of the
       cause; keeping the comparator's coupling in our extraction is the
       fix to try, against the cost that the Run times notes record for it
       (the form with coupling did not end its first three periods).
     - The post step prints ``run_trip_above_mv``,
       ``run_trip_below_mv`` and ``trip_within_run_bounds`` on every run,
       and carves the comparator out of a flat netlist for its trip point;
       ``tests/runprediction.test`` carve-extraction, carve-bad,
       trip-bounds and trip-bounds-bad. The figures are in the Regulator
       notes, "The predictor on the run's own inputs"; the item stands in
       ``signoff/pending`` under ``hakdropsizer:part:loop_predictor``.
   * - U7
     - Our own finding, from the CI runs of 8e1a033 and e9210f1: our
       extraction of the same layout is not the same text from build to
       build. Magic's resistance extraction numbers the nodes of each
       network (``xcontroller.clock2.t7`` in one build, ``.t3`` in the
       next) and the elements in another order, with the same 2,066
       resistors and 21,132 capacitors of the same total. The two runs'
       figures part in the fourth digit (line regulation 33.09 and
       33.06 mV/V, the start-up run's mean error 2.7352 and 2.7356 mV,
       ripple at ff 125 C 22.859 and 22.861 mV), because the matrix is
       ordered otherwise, while the code is the same, every bit, at every
       period start of all fifteen regulation runs and the start-up run
       (``hakdropsizer compare-codes`` on the two runs' folders).
     - costs time (a figure cannot be compared between two builds to its
       last digit)
     - None yet: naming the nodes of each network by their place, so that
       the extraction is the same text each build, is the fix to try.
       Meanwhile the datasheet is written from the tables of one named CI
       run, kept under ``tests/fixtures/datasheet``, and each CI run writes
       its own from its tables and must hold every row's limit and status
       and its worst figure within 1% of the committed one
       (``hakdropsizer datasheet-compare``). The worst figures of the CI
       runs of e9210f1 and bb5e7c1 held within 1% of those of 2525cc8,
       while single figures moved more (the mean error at ss 125 C and
       0.5 mA, 2.292 mV in bb5e7c1 and 2.369 mV in 2525cc8).
     - The comparison of the two CI runs above. A test that builds the
       extraction twice and compares the two is not written.
       ``tests/datasheet.test`` datasheet-compare-share holds a worst
       figure just past 1% of its scale, and just within it, in both
       orders.
   * - U8
     - Our own finding, from the corner crossings (the Regulator notes,
       "Corner crossings", 2026-12-24): at VIN and ``vccd`` 1.71 V, 5%
       below the 1.8 V that the specification names, the unit carries a
       third less current at VOUT = VREF (14.1 against 20.9 uA at
       ff 125 C), so the 64 units carry 0.904 mA at ss 125 C and 1.009 mA
       at ff 125 C with VOUT at 1.47 V. At 1 mA the code stays at the top
       and VOUT settles at 1.4376 V at ss 125 C (mean error -61.9 mV) and
       1.4718 V at ff 125 C (-27.7 mV).
     - outside the specification, which names VIN 1.8 V only; blocks use
       on a rail held to 5%
     - None in this release. Sizing the unit at the rail's low end with
       the same 1.25 margin takes about 1.4 times the present array's
       current there (1.25 mA against 0.904 mA at ss 125 C), so a wider
       unit or about 90 units, which raises the step of the limit cycle
       at 1.8 V and needs the layout drawn again.
     - The crossing runs at ``ff_hot_1v71`` and ``ss_hot_1v71``
       (``signoff/dldo_sky130_crossings.toml``); the item stands in
       ``signoff/pending`` under ``hakdropsizer:part:crossings``.
   * - U9
     - Our own finding, from the same crossings: the passives' corner
       moves only the MIM capacitor (92.8 pF low, 115.8 pF high). Our
       extraction's wiring resistance and capacitance, like ``signoff``'s,
       are Magic's nominal figures, so the setup margin, the comparator's
       noise and its offset at ss -40 C with the passives low equal those
       with the passives high to every printed digit.
     - costs margin unseen (a slow wiring corner is not simulated)
     - None yet. Scaling the extracted wiring by the kit's corner spread
       of each layer's sheet resistance and capacitance is the step to
       try.
     - The crossing runs at ``ss_cold_rc_low`` against the CI run of
       2525cc8 at ``ss_cold``. No test covers it.
   * - U10
     - Undecoupled behind 1 kohm, VREF's dip at each clock edge moves the
       mean VOUT error past its limit; the register has no power-on preset.
     - outside the benches' drive
     - The datasheet's pins and conditions say how to drive both.
     - No test.
   * - V1
     - The 120-minute guard turned CPU into wall time at 3.5 s a reference
       run and 85% of the cores, while CI runs have seen up to 5.9 s a
       reference run and used 53 to 57% of the cores; the sky130
       configuration on our extraction, about 3,200 s on the quiet
       machine, would take about 90 minutes at 5.9 s.
     - blocks a requirement
     - CI prints its wall time scaled to the slowest reference run of the
       last three recorded CI runs (``tests/ci_runs``), to 5.9 s and to the
       record's slowest where it is slower, each
       with the longest serial chain and where it stands against the hour,
       90 minutes and 120 minutes, beside each part's share of the cores.
       A configuration joins CI with its measured cost.
     - ``hakdropsizer run-times`` at the end of ``make test``;
       ``tests/runtimes.test`` (the limits and one second past each, the
       slowest of the last three recorded runs in either order and an
       older slower one left out, the slowest of the record against
       5.9 s, the longest bench run in either order, 3,000 s scaled from
       3.40 to 5.9 s
       against the hand figure, a made-up sign-off's stretches against
       hand figures, and a missing or garbled record, cost file, spec
       folder or start marker, which fail). ``.ci/run`` of e9210f1 printed
       3,247 s of wall time at a reference run of 6.27 s, the slowest yet
       recorded, and 3,055 s scaled to 5.9 s, both within the hour, with a
       longest chain of 2,607 s (the Run times notes, "The CI hour on the
       layout").
   * - V2
     - The locked file now holds the three start-up rows, which our
       configuration also defined, so ``signoff validate`` stopped with
       "the [[spec]] row 'startup_gates_off' needs a name of its own";
       sixteen pending rows saying "not judged on the layout in CI" would
       fail with nothing failing under them once the layout is the
       default.
     - blocks a requirement
     - One commit (8e1a033) copies the lock, deletes our three start-up
       rows, names the layout and our extraction by default, and drops
       those pending rows.
     - ``.ci/run`` of 8e1a033 passed the lock check, and failed only on
       the register-timing bench's output (the Run times notes); that of
       e9210f1 ended with ``SIGNOFF PASS``.
   * - V3
     - The benches set each flip-flop's storage nodes by the schematic's
       names, which our extraction keeps and signoff's does not, so on
       signoff's "rc" the register would start wherever the operating
       point leaves it and the codes would differ from the first period.
     - blocks a requirement
     - The second opinion finds the storage nodes in signoff's netlist
       through its LVS match and sets them as in ours, and compares codes
       from the first period start at which both hold the same code.
     - Not yet: the second-opinion step, which stands in
       ``signoff/pending`` as
       ``hakdropsizer:part:extraction_second_opinion``.
   * - V4
     - On our extraction at ss -40 C and 0.1 mA the run with KLU and the
       1 pS shunts and the run with Sparse and no shunts parted at the
       start of period 5 (3 against 5 units). Bypass was then judged
       against shunted runs only, and a second opinion that takes the same
       shunts cannot stop, so it can never show a stop's cause.
     - blocks a requirement
     - A Sparse run with the shunts at that point separates the shunts from
       the solver, and the second opinion runs that point on signoff's
       "rc" with Sparse and no shunts as well.
     - Not yet: the second-opinion step
       (``hakdropsizer:part:extraction_second_opinion``).
   * - V5
     - The regulation and start-up benches allowed 90 minutes a run, so a
       netlist as slow as the earlier forms of our extraction would hold
       sixteen runs to 90 minutes in two waves on eight slots and pass the
       120 minutes with no verdict.
     - blocks a requirement
     - Each whole-block bench's time-out is its slowest measured run on
       our extraction times 1.5, in wall time under CI's load, the slowest
       of the CI runs of 8e1a033 and e9210f1: regulation 51 minutes (2,023
       s at tt and 0.1 mA with the load step), start-up 55 (2,187 s),
       dropout 7 (250 s at ff 125 C) and register timing 12 (466 s at ff
       -40 C). A runaway start-up run, started in the first wave, fails at
       about 56 minutes, and one of the last regulation runs, which started
       by 19:27 in the CI run of e9210f1, about 79 minutes into it.
     - ``signoff/dldo_sky130.toml``, whose comments give each measured
       run; no run timed out in the CI runs of e9210f1 and bb5e7c1.
