Run times
=========

We budget CPU time, not wall time, and we count it in reference runs,
because CI machines have 2 to 8 cores and machines of our kind differ about
four times in speed. One reference run is the fixed deck
``tests/cases/reference_run.sp``: one ``comparator_offset`` sample at tt on
the schematic with one ngspice thread and seed 1, the kit's tt_mm section
read as includes. ``make test`` runs it first and prints the CPU time of
each part (the build with its sizing, each test file, ``signoff run``) and
of the whole in seconds and in reference runs. CPU time is user plus
system time of a command and its children.

Each figure below names its run and day. The figures of 2026-12-21 and
2026-12-22 come from the 8-core machine of those days, which is of the
slower kind. There the
reference run took 4.8 to 6.6 s, depending on the load of its host, so a
figure in reference runs from one run carries a spread of about 15%. In the
CI run of 3e3f4fe it took 8.21 s at the start of ``make test`` and 5.45 s
in the cost test a few minutes later, so that run's figures in reference
runs are given for both. The
same sample read through ``.lib`` took 10 to 11 s.

The CI hour on the layout
-------------------------

Since 8e1a033 every CI run judges ``dldo`` on its layout and our
extraction. ``.ci/run`` of e9210f1 in a clean clone with an empty HOME on
this 8-core machine, with nothing else running (2026-12-24, 18:58 to
19:53), ended green with ``SIGNOFF PASS``: every row met on our
extraction at the five corners and every fault of CI caught. It took
3,247 s of wall time and 22,043 s of CPU, 3,516 reference runs of 6.27 s.
That reference run is the slowest yet recorded, although the machine was
quiet, so a figure in reference runs from one CI run carries its spread.

.. list-table::
   :header-rows: 1
   :widths: 30 22 24 24

   * - Part
     - CPU
     - Wall time
     - Share of 8 cores
   * - reference run
     - 6.4 s
     - 6.4 s
     - 12%
   * - build (``make all``)
     - 237 s, 38 reference runs
     - 91 s
     - 33%
   * - test files, two at a time at a lower priority
     - 1,616 s, 258 reference runs
     - 2,818 s, beside the sign-off
     - 7%
   * - ``signoff run -j 8``
     - 20,184 s, 3,219 reference runs
     - 3,150 s
     - 80%
   * - whole ``make test``
     - 22,043 s, 3,516 reference runs
     - 3,247 s
     - 85%

The stretches of the sign-off, as ``hakdropsizer run-times`` printed them
at the end of that run:

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Stretch
     - Start and end
     - Notes
   * - extraction and LVS of the five cells
     - 19:00:17 to 19:00:37
     - pex 23 s, LVS 23 s in signoff's own count
   * - DRC
     - 19:00:21 to 19:01:23
     - 67 s
   * - the 231 bench runs
     - 19:00:39 to 19:45:17
     - 2,678 s
   * - start-up run
     - 19:00:39 to 19:34:47
     - 2,048 s of wall time, 1,970 s of CPU; it started in the first wave,
       with no bench run before it, and was the longest run
   * - faults
     - 19:45:19 to 19:52:44
     - half_unit_width 445 s (its build and two dropout runs, which gave
       the 1 mA row's figure below 1 mA at both ss corners),
       set_b_tied_high 114 s, ff_unit_current 23 s, centroid_pair_moved
       3 s

The longest serial chain (the build, the sign-off up to its first bench
run, the longest bench run, here the start-up run, and the longest fault)
was 2,607 s. The slowest runs of each whole-block bench: regulation 1,898
s (tt, 0.1 mA, with the load step), dropout 250 s (ff 125 C), register
timing 422 s (ff -40 C, its four cases in one deck).

Estimates at other machines, scaled by the reference run (``hakdropsizer
run-times``, with the longest chain beside each):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Reference run
     - Wall time
     - Longest chain
   * - 6.27 s, as measured, the slowest of the last three CI runs and the
       slowest ever recorded
     - 3,247 s
     - 2,607 s
   * - 5.9 s, the slowest recorded before the record of CI runs
     - 3,055 s
     - 2,453 s

The CI run of 8e1a033 before it (17:18 to 18:13, the same machine) took
3,309 s of wall time and 21,150 s of CPU, 4,238 reference runs of 4.99 s,
with two of our test runs beside its sign-off for 22 minutes. It failed
on one defect of ours, mended in e9210f1: the register-timing runs on our
extraction needed gmin stepping at the operating point after each reset,
ngspice's note of it on stderr cut a printed line that was still in
stdout's buffer, and four of the five corners gave "pairs_gate51_0 =
-9.34Note:" where a number was due (the driver now runs ngspice with
stdout line-buffered, ``tests/ngspice.test`` ngspice-note-between-lines).
There ``signoff`` queued every run at once and started seven regulation
runs beside DRC in the first wave, and the start-up run 46 s later, when
DRC freed its slot; it ran 2,187 s and ended 590 s before the last bench
run. In e9210f1 it started in the first wave. ``signoff`` takes the runs
in an order of its own; the locked rows' order did not put the start-up
run ahead of the others in either run.

The CI run of bb5e7c1 after it (20:02 to 20:54, the same machine, nothing
else running) ended with ``SIGNOFF PASS`` too, in 3,102 s of wall time and
21,114 s of CPU, 5,201 reference runs of 4.06 s; its start-up run started
in the first wave and took 1,986 s, its faults 401 s, and its longest
chain was 2,484 s. Scaled to the 6.27 s of e9210f1 that is 4,790 s, past
the hour and within 90 minutes: the two quiet runs took about the same
wall time, while their reference runs differ by half, so the scaled
figures spread as widely as the one sample that each rests on.

The CI run of 2525cc8 (20:58 to 21:49, the same machine, nothing else
running) ended with ``SIGNOFF PASS`` in 3,056 s of wall time and 20,783 s
of CPU, 4,833 reference runs of 4.30 s, with 481 tests passed and the four
listed misses. Its start-up run started 1 s after the first bench run,
with four bench runs started before it, and took 1,901 s; the faults took
386 s (21:41:40 to 21:48:06, the half-width fault the longest), and the
longest chain was 2,391 s. Scaled to 6.27 s that is 4,456 s.

The CI run of e9c4d9f (2026-12-25, 01:17 to 02:08, the same machine,
nothing else running) ended with ``SIGNOFF PASS`` in 3,064 s of wall time
and 21,038 s of CPU, 4,583 reference runs of 4.59 s, with 536 tests
passed and the four listed misses. Its start-up run took 2,021 s, with no
bench run started before it; the faults took 373 s (02:02:05 to
02:08:18), and the longest chain was 2,507 s. Scaled to 6.27 s that is
4,185 s. The 3,056 s of 2525cc8 stays the best.

So the sky130 configuration on its layout fits the hour on this machine. The levers that brought it
there, against the 4,238 s of the sign-off of the layout outside CI (the
notes below):

- The start-up run with ``bypass``: 1,755 s of CPU against 2,306 s in the
  trial, 1,900 and 1,970 s in the two CI runs.
- The half-width fault on ``max_load_ss`` at the two ss corners: 357 and
  445 s for the fault with its build, where its five dropout runs on the
  extraction had taken about 15 minutes one after another.
- ``bypass`` in the regulation and dropout runs. In CI it does not show:
  the fifteen regulation runs' transients took 11,819 s of CPU in the CI
  run of 8e1a033 (their post steps 2,512 s more), against 11,221 s with
  the shunts alone in the sign-off outside CI, and the dropout runs
  1,046 s against 966 s. Both
  runs had eight whole-block runs and test files beside them, and the CPU
  of a run moves with what shares the memory bus; in the trials, run side
  by side in pairs, bypass took 24 to 34% off each run.
- The register-timing cases in one deck, and fewer starts in three test
  files (below).

The hour for the whole first release stays open: SG13G2 and the replica
timer are not built, and the plan's estimate for the three configurations
is about 80 minutes on 8 cores.

Fewer starts in the test files
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each file's kit starts counted and its CPU measured one file at a time
(2026-12-24, niced, beside the sign-off trials; the register-timing test
beside CI run of 8e1a033). A start of a comparator deck costs only about
0.3 s, so most of the test files' CPU is in their analyses; the
whole-block start on the schematic costs about 15 s and on our extraction
about 40 s.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 40

   * - File
     - Kit starts
     - CPU
     - What changed
   * - ``register_timing.test``
     - 12 to 3
     - 834 to 690 s
     - the bench's one deck a corner (tt, ss -40 C and the patched copy
       at ff 125 C); every figure the same
   * - ``noise.test``
     - 27 to 17
     - 501 to 486 s
     - the trip, integration and static decks that its cases share start
       once
   * - ``offset.test``
     - 8 to 5
     - 17.0 to 16.5 s
     - the three plain searches in one deck, the two sample searches in
       another
   * - ``runprediction.test``
     - 5 to 4
     - 42.1 to 35.4 s
     - both decisions of the trip-sense test from one run; most of the
       difference is the map run's own spread
   * - the others
     - unchanged
     -
     - each start is a case of its own: 40 seeded pairs, one device list
       per corner and library, the two ways of reading the models, a run
       that must fail

The CI hour on the schematic
----------------------------

The plan's line (section "CI and budgets" of the plan, as revised): the
whole ``make test``, three configurations with every fault, within 60
minutes on 8 cores, about 7,000 reference runs at 3.5 s; of it sky130
4,000, SG13G2 2,500 and the timer 300. Measured in ``.ci/run`` of 8e5bbfa
in a clean clone with an empty HOME on this 8-core machine (2026-12-24;
reference run 3.79 s). That run failed its sign-off on one missing pending
row (error_offset_budget, new in the same change; added since), not on a
figure:

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Item
     - Budget
     - Measured
   * - whole ``make test``
     - 3,600 s on 8 cores, about 7,000 reference runs
     - 3,725 s of wall time, 16,984 s of CPU, 4,481 reference runs (sky130
       alone)
   * - sky130 configuration
     - 4,000 reference runs
     - 4,481: build 57, tests 390 (2,074 s of wall time beside the
       sign-off), ``signoff run`` 4,032 (15,283 s, 3,636 s of wall time,
       53% of the cores)
   * - SG13G2
     - 2,500
     - not built
   * - replica timer
     - 300
     - not built
   * - the longest serial chain
     - within the hour
     - the start-up run, 1,306 s of CPU, which ``signoff`` starts after
       the regulation runs; then the faults one after another

That run was over the hour by 125 s, for two reasons outside its design:
the controller's Magic extraction in ``signoff``'s pex took 9 minutes
(06:32 to 06:41; 8 s in the CI runs before it), and seven of our trial runs
(below) shared the machine with its faults for its last 7 minutes. The
change itself added the regulation bench's post step, 1,421 s of CPU over
the fifteen runs. The CI run of 856ac93, before it, took 2,952 s of wall
time and 13,170 s of CPU (3,873 reference runs of 3.40 s).

The levers, each tried as the plan orders:

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Lever
     - Trial and effect
   * - one pool
     - The tests run beside ``signoff run`` in one memory-bounded pool
       (``make test``: room for 10 whole-block runs at 2.2 GiB, two for
       the tests). Only the sky130 configuration exists, so there is no
       second configuration to share it; the start-up run's place is set
       by ``signoff``'s order of benches.
   * - fewer starts
     - Taken since (the section above): the register-timing cases of a
       corner in one deck, with each later case's ``.ic`` set by
       ``alterparam`` and ``reset``, which repeats the operating point
       but not the loading of the kit.
   * - solver tolerances
     - On our extraction at design review T5's three points (below):
       ``reltol`` 2e-3 and ``trtol`` 14 each changed the code, at period 1
       at tt 1 mA and at ff -40 C 0.5 mA, so both are rejected. ``bypass``
       with the shunts kept every code at all three points and cost 27 to
       34% less CPU.
   * - start-up climb at 0.5 mA
     - The climb took 25 periods against 48 at 1 mA and 875 s of CPU
       against 1,306 s, but its lowest VOUT was -0.049 mV against
       -0.066 mV at 1 mA: the lighter run does not see the climb's worst
       VOUT, so the lever is rejected.

Solver trials on the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/dldo_sky130.toml regulation --corner C --at iload=I
-D dldo_layout=build/dldo_sky130/dldo.gds -D
dldo_extracted=build/dldo_sky130/dldo_extracted.spice -D stretch=none``
with ``-D solver=shunt_bypass``, ``shunt_reltol`` or ``shunt_trtol``
(the bench's list: ``shunt`` with ``bypass=1``, ``reltol=2e-3`` or
``trtol=14``), each against the same command with the bench's own
``shunt``, on 2026-12-24 in the working tree of 8e5bbfa, seven runs side by
side, compared with ``hakdropsizer compare-codes``:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Point
     - shunt and bypass
     - reltol 2e-3
     - trtol 14
   * - ss -40 C, 0.1 mA
     - the same code at all 37 period starts; mean error 1.648 / 1.646 mV;
       531 / 735 s
     - the same code; mean error 1.657 mV; 582 s
     - parts at period 23 (3 against 5 units); mean error 1.205 mV
   * - ff -40 C, 0.5 mA
     - the same code; ripple 11.501 / 11.502 mV; 672 s (the shunt run
       1,025 s, on a more loaded machine)
     - parts at period 1 (21 against 23 units); ripple 29.59 mV
     - parts at period 1; ripple 44.73 mV
   * - tt, 1 mA
     - the same code; mean error 1.353 / 1.352 mV, iq 24.26 / 24.21 uA;
       576 / 795 s
     - parts at period 1 (49 against 47 units); mean error 0.200 mV
     - parts at period 1; mean error 0.199 mV

By the plan's rule bypass may be taken on the extraction for the
regulation runs. The other whole-block benches were tried the same way
with ``signoff sim`` of the bench with ``-D solver=shunt`` and ``-D
solver=shunt_bypass`` on our extraction (2026-12-24, working tree of
2720aca with the lock copied, the layout named by default and the
benches' ``--solver`` option, six runs side by side with one test file
beside them). The start-up run's code was
read from its ``codes.txt``, which the climb's run now writes:

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Bench and point
     - shunt against shunt and bypass
     - Taken
   * - start-up, tt, 1 mA
     - the same code, every bit, at all 105 period starts (a climb of 49
       periods, then 47 to 49); 64 gates off in both; lowest VOUT -0.0642
       and -0.0619 mV; mean error 2.734 and 2.735 mV; 2,306 and 1,755 s
     - yes
   * - dropout, ss 125 C
     - every unit on throughout; maximum load 1.2897 mA in both; 234 and
       173 s
     - yes
   * - register timing, ss -40 C
     - no bit wrong and no row clock wrong in either; setup margin 1.733
       and 1.789 ns, direction to data 1.754 and 1.771 ns, ready to clock
       4.581 and 4.591 ns, enable margin 97.384 and 97.437 ns; 550 and
       409 s
     - no

The register-timing bench keeps ``shunt`` alone. Bypass kept every bit,
but it moved the setup margin by 56 ps, more than the 20 ps within which
the second opinion must bring two extractions together, and in the
optimistic sense, so its figures would no longer say what the layout
does. The bench cost about a sixth of the regulation runs' CPU in the
sign-off on our extraction below (1,914 against 11,221 s), so what bypass
would save there is small.

The map run of the regulation bench's post step keeps ``shunt`` too,
because bypass has not been tried on it and its currents feed the
predictor, whose limit cycle can change mode with a 2% change of unit
current.

Fewer starts of the register-timing bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each start of the whole block on our extraction reads the kit and the
netlist, expands it and finds the operating point with ``.ic``. The
register-timing deck at ss -40 C run to 1 ps took 70.5 s of CPU; the same
deck with its ``.ic`` as parameters and three more cases, each set by
``alterparam`` and ``reset`` and run to 1 ps, took 162.4 s, so a reset
and its operating point cost 31 s against 70.5 s for a start (2026-12-24,
beside five other runs). The bench therefore runs a corner's four cases
in one deck, one after another: the deck's ``.ic`` holds the first case's
register state as parameters, and each later case sets its own before a
reset. On the schematic at ss -40 C the four cases gave waveforms equal
byte for byte to those of their own decks, and the corner cost 197.4 s
against 231.3 s (the two side by side, 2026-12-24). On our extraction at
ss -40 C (``signoff sim`` of the bench, with the driver's line-buffered
output of the next commit) the one deck gave the four decks' figures to
every printed digit (setup margin 1.7334 ns, direction to data 1.7537 ns,
ready to clock 4.5814 ns, enable margin 97.384 ns, no bit wrong) in
384.8 s of CPU against 549.6 s; at ff -40 C it gave a setup margin of
1.499 ns in 430.8 s.

Budget
------

The plan's line (section "CI and budgets" of the plan): the whole ``make
test``, three configurations with every fault, within 60 minutes on 8
cores of the slower machine, which is about 4,000 reference runs of CPU.
Of it, at most 2,700 are for the sky130 configuration after extraction
with its faults, 1,000 for SG13G2 and 300 for the timer. The measured
figures are from ``.ci/run`` of commit caf205c in a clean clone with an
empty HOME on this 8-core machine on 2026-12-23 (exit 0). Its reference
run took 3.40 s. The sky130 regulator was still judged on its schematic,
with the gated rows and the unit of W 1.62 um L 1.00 um, and the
controller and switch row were laid out as cells. The figures of the
earlier CI run of 0f806f2 (ungated rows, W 1.30 um L 0.80 um) follow in
the text.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Item
     - Budget
     - Measured, or estimated from the cost of a period and of a start
   * - whole ``make test``, three configurations with every fault
     - 60 minutes on 8 cores of the slower machine, about 4,000 reference
       runs
     - sky130 alone, on the schematic: 10,661 s of CPU, 3,136 reference
       runs of 3.40 s, 1,957 s of wall time on 8 cores, 68% of the cores
   * - sky130: comparator, regulator after extraction, their tests and
       faults
     - 2,700 reference runs
     - today 3,136 (build 148 s, tests 1,093 s, ``signoff run`` 9,417 s),
       over the share on the schematic already; 2,490 in the CI run of
       0f806f2 before the gated rows (build 139 s, tests 776 s, ``signoff
       run`` 7,747 s); after extraction about 18,700 s, 5,370 reference runs
       of 3.48 s (below)
   * - SG13G2 configuration (schematics, corners, Monte Carlo)
     - 1,000
     - not built; about 10,900 s, 3,130 reference runs, if its
       whole-block runs cost 1.45 times sky130's
   * - replica timer
     - 300
     - not built; about 750 s, 215 reference runs
   * - ``hakdropsizer size`` on sky130
     - 5 minutes on 2 cores of the faster machine
     - 134 s on 2 cores (below)
   * - one predictor point
     - 1 s
     - 40 to 70 ms

Cost of a period and of a start, from the CI run of 0f806f2 and from two
runs side by side on the quiet machine afterwards:

- A start of the whole regulator costs 15.6 s of CPU: parsing, expansion
  and the operating point with ``.ic``, from the tt and 1 mA deck of that
  run stopped after 1 ns. The same deck over 10 periods took 80.6 s, so a
  period costs 6.5 s there, about 1.9 reference runs.
- Under the CI run's load (eight sign-off runs and two test runs) a
  period costs about 7.2 s. The 1 mA run at tt took 278 s for 36
  periods, the 0.5 mA run 456 s for 60 and the 0.1 mA run 745 s for 97.
  Across the five corners the 36-period runs took 265 to 439 s.
- The fifteen regulation runs took 5,293 s of CPU, the dropout bench 498 s,
  the start-up bench 778 s and the register-timing bench 310 s, so the
  whole-block benches took 6,877 s of the sign-off's 7,747 s. The
  comparator's benches, DRC, LVS, extraction and the three faults took
  the rest, about 870 s.

The estimate after extraction takes the plan's 1.5 times the schematic's
cost for every whole-block run (10,300 s). It adds the two faults of
step 3: ``half_unit_width`` names ``spec:max_load``, which costs the dropout
bench at five corners (750 s), and ``half_mim_fingers`` names
``spec:ripple``, which costs the 0.5 mA runs at five corners, 204 periods
and five starts (2,350 s). With the comparator's part, the build and the
tests unchanged, that gives about 15,200 s, or 4,370 reference runs of
3.48 s, against 2,700. A reference run of 3.48 s is a fast one: the plan
counts 5.9 s, at which the same CPU is 2,580. The gated row clocks cut a
period by about a quarter in the review's trial, but only with
``bypass=1``. Without it they cost 20% more ("Gated rows: the cost of a
period" below). In the sign-off run of the gated rows' working tree
(``signoff run -j 7`` beside the test suite, 2026-12-23) the regulation runs
took 5,904 s, the dropout bench 553 s, the start-up bench 975 s and the
register-timing bench, now four cases a corner, 1,147 s. From those the
same estimate gives about 18,700 s, 5,370 reference runs of 3.48 s. The
first extracted run is
timed before the faults are planted, and the allocation is redone from it
(the last part of step 3). SG13G2 is estimated as the sky130 schematic's
whole-block runs at 1.45 times the CPU (the register's PSP models),
with a comparator part like sky130's. The timer's estimate is one
co-simulation of 36 periods at tt and fifteen replays of its column.

Cores kept busy in the CI run of 0f806f2, from the number of ngspice processes sampled
every 20 s: eight to ten ran from 40 s to 902 s (the sign-off's fifteen
regulation runs, the dropout, noise and offset benches, and the tests
beside them, two files of one run each at a lower priority). Fewer than
eight ran from 943 s on. One ran from 1,223 s to 1,704 s: the start-up
bench, one run of 104 periods, which ``signoff`` starts after every bench
of the locked rows (it orders benches by their rows, the locked file's
first), so its place is not ours to set. The tests took 1,177 s of wall
time beside the sign-off, against about 710 s of CPU one after another
before. In the CI run of 7594e1d, with every part one after another and
the stretch steps at every corner, ``make test`` took 11,644 s of CPU
(2,733 reference runs of 4.26 s) and 2,344 s of wall time. That is 62% of
the cores, against 64% now, in 72% of the wall time.

Layout of the controller and the switch row. In the ``signoff run -j 7``
of the working tree that lays them out (2026-12-23, reference run 3.86 s),
DRC of the comparator, the controller and the switch row took 11 s of wall
time together, LVS 10 s and extraction 10 s, each group's cells side by
side. The controller's LVS (3,160 devices) took about 8 s and the switch
row's about 2 s, and the switch row's ``rc`` extraction about 6 s, from the
times of their files. Run alone afterwards (``signoff run --only
drc,lvs,pex``), the three groups took 9.5 s of wall time and 24.1 s of CPU,
6.2 reference runs, for the three cells. The build adds about 14 s for the
three layouts and 2 s for the wiring measurement, and the three test files
of the layouts and the wiring about 40 s of CPU. In the same sign-off run
the fifteen regulation runs took 6,182 s of CPU with the unit sized for the
measured wiring (5,904 s before), and the whole run 9,330 s in 32.9
minutes.

The CI run of 88eb54e, which adds the capacitor array as a cell and the
half-width fault, took 11,332 s of CPU (3,314 reference runs of 3.42 s)
and 2,430 s of wall time on 8 cores (58% of the cores). Its faults check
took 503 s of wall time, almost all of it the half-width fault's five
dropout runs one after another.

The two faults of the switch width and the capacitor, on the schematic
(``signoff run --only faults -j 8``, 2026-12-23). ``half_unit_width``
ran the dropout bench at five corners, 476 s of CPU (140 reference runs of
3.40 s), and ``half_mim_fingers`` the 0.5 mA regulation runs at five
corners, 1,860 s (547 reference runs). Within each fault the corners ran one
after another, so they took about 8 and 25 minutes of wall time, and the
second would take the CI run past its hour. Only the first runs in CI, and
the second at a release. Run with ``--only faults``, ``signoff`` also
re-ran the clean design's regulation rows one after another; in the whole
run of caf205c's working tree, with three faults, the faults check took
29 s.

The first budget line (1,800 reference runs for all three configurations,
replaced by the plan's line above):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Budget
     - Measured
   * - whole ``make test``, three configurations with every fault
     - 1,800 reference runs (60 CPU-minutes on the faster machine, 230 on
       the slower), so that CI fits 60 minutes on 2 fast cores or 8 slow
       ones
     - 11,234 s of CPU in the CI run of 325508d, with the regulator's
       schematic runs and the dropout, start-up and register-timing
       benches: 3,044 reference runs of its 3.69 s, 2,190 s on 8 cores. In
       the CI run of 3e3f4fe, without the three benches, 17,235 s: 2,099
       reference runs of its 8.21 s (3,160 of 5.45 s), 2,730 s on 8 cores.
       Before the regulator, 497 reference runs (CI run of ebc836c,
       reference run 5.45 s)
   * - the comparator configuration (build, tests, sign-off)
     - at most 450 reference runs, and at most half of its cost before the
       cut
     - about 465 reference runs, against about 1136 before (41%)
   * - the unit switch sizing, the predictor, their tests and the
       FF-current fault
     -
     - about 31 reference runs
   * - the regulator's whole-block benches
     - set from the timed runs of step 3, shared between rows, the stretch
       steps appended to the binding runs of the same corner and load
     - 14,364 s of CPU for the fifteen runs in the CI run of 3e3f4fe: 1,750
       reference runs of that run's 8.21 s, or 2,640 of the 5.45 s that its
       cost test measured later. Per run 465 to 863 s at 1 mA (36 periods),
       743 to 1,110 s at 0.5 mA (60) and 1,091 to 1,560 s at 0.1 mA (97),
       with eight runs on the machine; 83 s more for ``regulation.test``
   * - the regulator's dropout, start-up and register-timing benches with
       the ``SET_B`` fault
     - estimated from the regulation runs: a DC dropout point per corner,
       one start-up run of about 90 periods at tt and one more under the
       fault, two short timing runs; about 450 reference runs
     - 1,530 s of CPU in the CI run of 325508d, 415 reference runs of its
       3.69 s: dropout 455 s (five corners), start-up 689 s, register
       timing 354 s (five corners, two runs each), the fault 32 s; 98 s
       more for ``tests/register_timing.test``
   * - ``hakdropsizer size`` on sky130
     - 5 minutes on 2 cores of the faster machine
     - 134 s on 2 cores (``taskset -c 0,1``) with 232 s of CPU, 42
       reference runs, in the working tree of a25fb5c; 9.2 minutes on 2
       cores before the cut
   * - one predictor point
     - 1 s
     - 40 to 70 ms
   * - the regulation runs on the extracted netlist, and the half-width and
       half-capacitor faults (last part of step 3)
     - estimated: the extracted runs in place of the schematic ones at
       about 1.5 times their cost, each fault one run per corner of its row
     - about 5,000 reference runs, not built yet
   * - the SG13G2 configuration and the replica timer
     - estimated from the same runs: SG13G2 as the sky130 schematic runs,
       the timer's reads on the regulator at three loads and five corners
     - about 4,000 reference runs, not built yet

The sky130 configuration alone now needs more than the 1,800 reference runs
that the plan allows for all three, and the estimates above bring the whole
to about 12,000. The regulation runs were cut where a trial showed that no
figure moved (one run per corner and load for all rows, the steps appended,
a settle of 4 periods, a 16-period window after the VIN step). What is left
is the cost of a period of the whole block, about 100 time points of
2,900 devices each, which none of the solver settings in the trials below
lowered without moving the limit cycle. CI still ends within 60 minutes on
8 cores (2,730 s for the CI run of 3e3f4fe with a reference run of 8.21 s,
2,190 s for the CI run of 325508d with the three new benches and a
reference run of 3.69 s), and on 2 cores of a machine four times faster the
CPU of 3e3f4fe would take about 36 minutes. The three benches add about 415
reference runs. The
extracted runs of the last part of step 3 will not fit on either without a
cheaper period, so the budget line stays open (design review S6).

The comparator's share is the whole ``make test`` less the parts of the unit
switch and the predictor, which were timed apart with ``tests/cost`` in the
working tree of 072f177 (75 s for ``size --only switch``, 7 s for
``predict``, 2 s for ``sizing-test``, 5 s for their tests, and the
FF-current fault, which redoes the switch sizing and runs the sizing test
twice). It misses the plan's line of 450 by about 15 reference runs. The
largest remaining items are the sign-off's 200 offset samples (3.7 to 4.9 s
each, three samples timed apart with the 50 ps step), the decision counts
of its noise bench (57 to 81 s per corner in the CI run of 072f177), and the
noise emulation test (695 s), whose halving case alone took 209 s in the CI
run of 072f177, because it halves the source step.

The extracted regulator
-----------------------

Before the whole layout's first regulation run, three periods of the
regulation bench at tt and 1 mA (the deck that ``signoff sim`` wrote,
ended at 300 ns, one thread, six to eight such runs side by side on the
8-core machine, 2026-12-23) were run on the schematic and on forms of our
extraction. CPU time includes the start:

.. list-table::
   :header-rows: 1

   * - Netlist
     - CPU for 3 periods
   * - schematic
     - 65 s
   * - our extraction with coupling capacitance kept
     - not ended after 16 minutes
   * - signoff's "c" extraction of ``dldo``
     - 367 s (its flip-flop nodes have other names, so the bench's
       ``.ic`` did not reach them)
   * - ours, coupling lumped to ``vss``, each cell's nets traced in that cell
     - 102 s
   * - ours, switch row, capacitor and comparator flattened in
     - not ended after 32 minutes
   * - ours, switch row and capacitor flattened in, comparator whole
     - 75 s

Splitting the coupling capacitors by the nets they join showed the cost
in the 65 that touch the comparator's inner nodes and in the controller's
(with only the capacitors to the supplies kept, 60 ns cost 53 s against
26 s on the schematic). With the comparator flattened in, ``vout`` was
traced through the input pair's gate poly, about 740 ohm a gate. The last
form is what the build writes.

The stop at a clock edge
~~~~~~~~~~~~~~~~~~~~~~~~

Run past three periods, that form stopped: every regulation run of
``signoff run`` on it ended with "timestep too small" at a rising clock
edge. The deck of ``signoff sim`` at tt and 1 mA, run to 500 ns (one
thread, four to eight runs side by side, 2026-12-23 and 24, on the form
of that day, before the capacitance fix below), stopped or ran through as
follows; each stop is at a clock edge, with the time step at 1.25e-20 s,
and the node that ngspice names changes from trial to trial:

.. list-table::
   :header-rows: 1

   * - Trial
     - Outcome
   * - the benches' solver then (Gear, KLU, ``abstol=1e-10``)
     - stopped at 350 ns ("trouble with node vrst#branch")
   * - trapezoidal integration; ``abstol=1e-9``; ``pivrel=1e-2``
     - each stopped at 350 ns
   * - resistors under 0.1 ohm shorted; under 1 ohm shorted on ``vout`` only
     - each stopped at 350 ns
   * - the controller's resistance collapsed
     - stopped at 450 ns
   * - resistors under 1 ohm shorted on every net; ``vin`` and ``vout``
       collapsed; every resistor collapsed
     - ran through (the last to 1.5 us)
   * - Sparse 1.3 in place of KLU
     - ran through
   * - 1 Gohm, 10 Gohm or 1 Tohm from every node to ground (``rshunt``)
     - ran through (the last two to 1.5 us)

The stop is not traced to a node or a device. It goes away with Sparse in
place of KLU (the same netlist and tolerances), with the resistors under
1 ohm shorted on every net, and with a conductance of 1 pS at each node. The benches now take ``rshunt=1e12`` with KLU (solver
``shunt``). Judged by the code at each period start (``hakdropsizer
compare-codes``) at the three points of design review T5, on ``signoff
sim`` runs side by side (eight to ten at once, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Point
     - Schematic, plain against shunt
     - Our extraction, shunt against sparse
   * - tt, 1 mA
     - the same code at all 37 period starts; 426.5 and 425.7 s; iq 12.19
       and 12.21 uA
     - the same code at all 37; 695.6 and 1,267.8 s; mean error 1.353 and
       1.352 mV, iq 24.26 and 24.24 uA
   * - ss -40 C, 0.1 mA
     - the same code at all 37; 405.7 and 398.6 s; mean error 0.368 and
       0.367 mV, iq 8.932 and 8.943 uA
     - part at the start of period 5 (code 3 against 5), after a decision
       at 450 ns with VOUT 1.65 and 1.62 mV above 1.5 V; 645.3 and
       1,198.1 s; mean error 1.65 and 2.79 mV
   * - ff -40 C, 0.5 mA
     - the same code at all 37; 623.1 and 626.6 s; ripple 12.175 mV in
       both, iq 9.850 and 9.869 uA
     - the same code at all 37; 773.4 and 1,366.8 s; ripple 11.502 and
       11.501 mV

On the schematic the shunts move no code and add 0.01 to 0.02 uA of iq
(1 pS at each node). On our extraction, where KLU alone does not run,
the two settings that do agree at two of the three points and part at
one decision at ss -40 C; there is no third setting to arbitrate, so the
benches take the one that costs 0.55 times the CPU, and the parting is
recorded here and in design review U3.

Capacitance on the substrate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same day the extraction's capacitance was set net by net against
signoff's "c" extraction of ``dldo``: the controller's row clocks and
directions read 20 to 40% low, the delayed ready nothing against 33 fF.
Each node's capacitance to the substrate, which ``ext2spice`` marks
"floating", had been left out; the Layout notes give the fix. The total
went from 11.0 to 11.6 pF (signoff's 11.4 pF). The runs of this section
after the stop table are on the fixed form.

The extracted runs timed
~~~~~~~~~~~~~~~~~~~~~~~~

The first extracted regulation run at tt and 1 mA (the ``shunt`` run of
the table, 36 periods, 695.6 s of CPU, 6,357 time points against 5,720
on the schematic) was split by two runs of its own deck, cut at 1 ns and
at 4 periods (2026-12-24, niced, beside nine other runs): the start (the
netlist, the models and the operating point) took 77 s, the 4-period
settle from the predicted state 184 s (46 s a period), and the 32 periods
of the window the remaining 435 s, 13.6 s a period. The schematic's run
at the same point took 425.7 s in all.

Where the extra iq comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt and 1 mA our extraction draws 24.26 uA from ``vccd`` and the
schematic 12.21 uA (the two ``shunt`` runs of the table above): 12.05 uA
more. A hand figure of the wiring capacitance that ``vccd`` charges in a
period, each net's capacitance taken from our extraction (coupling counted
on both nets) and how often it rises from the extracted run's codes (48 49
48 49 48 49 48 47 48 ...: 24 direction changes in 35 period pairs, 18 steps
down in 36, 1.5 rows enabled on average, since the code's edge sits on the
boundary of rows 2 and 3 at 48 and inside one row at 47 and 49):

.. list-table::
   :header-rows: 1

   * - Nets
     - Rises a period
     - fF a period
   * - the comparator's ``intp``, ``intn``, ``latp``, ``latn`` (13.34,
       13.97, 7.78, 8.07 fF), precharged each period; one of ``outp`` and
       ``outn`` (12.77, 13.58 fF)
     - 1
     - 56.3
   * - ``ready``, the five delay nets (10.5 fF) and the delayed ready (26.65)
     - 1
     - 39.4
   * - the enabled rows' clocks ``clock2`` and ``clock3`` (119.66, 124.29 fF)
     - 1.5 rows
     - 183.0
   * - the two clock nodes inside each of the enabled rows' 16 flip-flops
       (3.02 fF on average)
     - 1.5 rows
     - 144.9
   * - four nodes inside each enabled row's clock gate (5.38 fF)
     - 1.5 rows
     - 8.1
   * - ``direction`` or ``direction_b`` (44.56, 7.72 fF)
     - 0.69
     - 17.9
   * - the enabled rows' direction nets (139.65, 142.23 fF), rising on half
       the changes
     - 0.69 x 1.5 x 0.5
     - 72.5
   * - ``gate47`` or ``gate48`` (106.78, 115.31 fF), raised by a step down
     - 0.5
     - 55.5

That is 577.5 fF a period, or 10.40 uA at 1.8 V and 10 MHz, 0.86 of the
12.05 uA measured. Left out: the kit cells' junction capacitance, which
the schematic's cells lack (they give no drain areas) and our extraction
holds, the mux outputs and enables, and the shunts' 0.01 to 0.02 uA.

The whole-block benches after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/dldo_sky130.toml -D
dldo_layout=build/dldo_sky130/dldo.gds -D
dldo_extracted=build/dldo_sky130/dldo_extracted.spice -j 8``
(2026-12-24, outside CI, eight runs at once; beside it at times two test
files, the two timing runs above and the five half-capacitor runs below)
judged every
regulator row on our extraction. Beside it, the same benches' CPU on the
schematic in the CI run of deed65e on this machine; the reference runs
are those of that run's 3.71 s:

.. list-table::
   :header-rows: 1

   * - Bench
     - Schematic (CI of deed65e)
     - Our extraction
     - Ratio
   * - regulation, 15 runs (per run: ss 551 to 714 s, ff 612 to 799 s,
       tt 673 s at 1 mA, 1,013 s at 0.5 mA with the VIN step, 1,640 s at
       0.1 mA with the load step)
     - 8,669 s
     - 11,221 s, 3,025 reference runs
     - 1.12 to 1.43 a run, 1.29 in all
   * - dropout, five corners (175 to 201 s each)
     - 683 s
     - 966 s, 260 reference runs
     - 1.25 to 1.58
   * - register timing, five corners of four cases (340 to 444 s each)
     - 1,272 s
     - 1,914 s, 516 reference runs
     - 1.10 to 1.88
   * - start-up at tt, a climb of 49 periods
     - 1,244 s
     - 1,832 s, 494 reference runs
     - 1.47

The four benches on our extraction take 15,933 s, 4,295 reference runs:
more than the sky130 share of 4,000 reference runs in the plan's new line
for the whole configuration, before the comparator's benches, the faults
and the tests. The spec group took 3,543 s of wall time against 2,561 s
in CI on the schematic: the regulation runs ended at 1,749 s and the
start-up run, which signoff queues after every locked row's runs, started
at 1,696 s and ended at 3,542 s. With the faults after it, CI on our
extraction would end past the hour, so CI judges ``dldo`` on its schematic
and this run signs it off on the extraction outside CI; the overrun and
its levers are the next step of the plan (design review U2 and U4).
Every regulator row was met on our extraction (the figures are in
``signoff/pending``, where the rows stand because CI does not judge them
on the layout; in this run the pending rows themselves failed, since
nothing under them failed).

The whole run took 4,542 s of wall time: the spec group 3,543 s and the
faults 998 s after it. On our extraction ``half_unit_width`` was caught by
max_load (0.667 to 0.876 mA at the five corners, against 1 mA), and the
two faults without a simulation were caught as in CI. ``set_b_tied_high``
was not: its patch then kept ``rst_n`` on the top bit alone, so in the
patched controller ``rst_n`` reached one row, lost its met2 column and
became a port on the cell's left edge, and the top cell's ``rst_n`` band,
which looks for a met2 column under the label, landed on another net; our
extraction of the patched layout had no ``rst_n`` port and the run gave no
value. The patch now keeps ``rst_n`` on each row's top bit, so the net
reaches every row as in the product; ``signoff sim`` of the start-up row
on a patched copy then gave 19 gates off (at least 64) both on our
extraction of its layout (49 s of CPU, the reset run alone) and on its
schematic (2026-12-24). The full run with that patch has not been
repeated.

At tt and 1 mA, the extraction against the schematic (the ``shunt`` runs
of the trial table, the same netlists and settings as the sign-off runs):

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Our extraction
   * - mean error
     - -2.109 mV
     - +1.353 mV
   * - lowest VOUT
     - 1.49368 V
     - 1.49225 V
   * - offset trough budget
     - 14.32 mV
     - 15.75 mV
   * - iq
     - 12.21 uA
     - 24.26 uA
   * - codes at the period starts
     - 48 and 47 in turn
     - 48 49 48 49 48 49 48 47 48 ..., between 47 and 49

Half the output capacitor on our extraction: the ``half_mim_fingers``
patch applied to a copy of the tree, its build (``views`` and ``layout``,
which writes our extraction of the patched layout: 27 MIM units, 9.0 pF of
wiring), then ``signoff sim`` of the regulation bench at 0.5 mA at each
corner with the layout named (2026-12-24): ripple 31.0 mV at tt, 31.0 at
ss -40 C, 12.7 at ss 125 C, 18.0 at ff -40 C and 30.9 at ff 125 C, all
under the 40 mV limit, so the fault stays missed, as the predictor at
49.1 pF expected (13.2 to 25.9 mV with the nominal map, at most 34.5 mV at
+-1% of it). Its five runs took 614 to 1,022 s of CPU each.

Cost of each part
-----------------

Two runs of ``.ci/run`` in a clean clone with an empty HOME on this machine:
before the cut at commit 7890163 (reference run 5.10 s) and after it at
commit ebc836c (reference run 5.45 s).

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Part
     - Before (7890163)
     - After (ebc836c)
   * - build (``make all``: sizing, prediction, views, layout)
     - 1144 s, 224 reference runs
     - 270 s, 50 reference runs
   * - ``noise.test``
     - 2003 s, 393
     - 695 s, 128
   * - ``matching.test``
     - 292 s, 57
     - 14 s, 2.6
   * - ``offset.test``
     - 84 s, 17
     - 36 s, 6.7
   * - ``switches.test``
     - 36 s, 7
     - 4 s, 0.8
   * - the other test files together
     - 13 s, 2.6
     - 25 s, 4.5
   * - all tests
     - 2428 s, 476
     - 774 s, 142
   * - ``signoff run`` (5 noise runs, 200 offset samples, DRC, LVS,
       extraction, two faults)
     - 2518 s, 494
     - 1656 s, 304
   * - whole ``make test``
     - 6095 s, 1195 reference runs, 1241 s on 8 cores
     - 2706 s, 497 reference runs, 599 s on 8 cores

What changed, each with the trial that showed that no figure moved beyond
its resolution:

- Every deck of ours reads the kit's section as includes rather than
  through ``.lib``. ngspice spent about 6 s of CPU per start reading the
  section through ``.lib`` and 0.2 s reading the same files one by one. The
  unit current at ss 125 C comes out the same to the last digit both ways
  (``tests/target.test`` target-model-same-figure).
- The comparator candidates run with a longest step of 10 ps instead of
  2 ps. The integration and decision times moved by 0.07% and the noise
  estimate not at all, for a quarter of the CPU, and the sizing chose the
  same candidate.
- The trip search runs with a longest step of 50 ps instead of 10 ps. The
  offset of three extracted samples moved by one search step (7.8 uV) at
  most, for 35% less CPU.
- The decision counts hold the time step to half the source step instead of
  a quarter. The noise figure moved by less than 1% at tt, ff -40 C and
  ss 125 C, for a fifth less CPU.
- The noise bench counts 1000 cycles instead of 2000, and the noise
  emulation test 2000 instead of 4000, with the offset and doubling cases
  compared with a clean case of the same 1000 samples. Each file states the
  power of its count.
- The matching test reads the build's one-deck study instead of running it
  again.
- The sign-off configuration sets one ngspice thread and no model check in
  ``[spice] init``. signoff's own start-up file already set both, so this
  saved nothing.

Comparator runs on the faster machine
-------------------------------------

CPU time of the comparator's runs, measured on 2026-12-21 on an 8-core
machine of the faster kind, in a clean clone of commit 2360888. The
reference runs assume the plan's 2.0 s for one sample there.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Run
     - CPU time
     - Wall time
   * - one ``comparator_noise`` run (tt, extracted netlist, 2000 cycles at
       each of two differences)
     - 38.7 s, about 19 reference runs
     - 38.7 s
   * - one ``comparator_offset`` sample (tt, extracted netlist, 16 short
       transients)
     - 2.0 s, about 1 reference run
     - 2.0 s
   * - ``signoff run signoff/dldo_sky130.toml`` (5 noise runs, 200 offset
       samples, DRC, LVS, extraction, the centroid fault)
     - 644 s, about 320 reference runs
     - 86 s on 8 cores
   * - ``hakdropsizer size`` (matching study, 15 candidates at 5 corners),
       with ``taskset -c 0,1``
     - 268 s, about 134 reference runs
     - 137 s on 2 cores
   * - ``make test`` (build, tests, sign-off), in ``.ci/run`` of commit
       8b0f4eb
     - 25.0 min, about 750 reference runs
     - 303 s on 8 cores

Unit switch and loop predictor
------------------------------

Measured on 2026-12-21 in the working tree of commit b26bff7, before the
cut, on the slower machine, where one reference run read through ``.lib``
took 10.1 to 11.5 s. The figures in reference runs use 5.1 s, the
reference run of the first CI run above.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Run
     - CPU time
     - Wall time
   * - ``hakdropsizer size`` with ``taskset -c 0,1`` (matching study,
       15 comparator candidates at 5 corners, unit sweeps at 5 process
       corners)
     - 1060 s, about 208 reference runs
     - 553 s on 2 cores
   * - the unit switch part alone (``size --only switch``: five sweep
       sessions of 472 sizes, 24 candidates predicted at 5 corners and
       3 maps)
     - 100 s, about 20 reference runs (75 s after the cut)
     - 36 s on 8 cores
   * - ``hakdropsizer predict`` (5 corners, 19 loads, 3 maps, 3 entries)
     - 7 s of Tcl, about 1.4 reference runs
     - 7 s
   * - one predictor point (one load at one corner, 3 entries)
     - 40 to 70 ms
     -
   * - ``hakdropsizer sizing-test`` (5 sessions of 64 units)
     - 28 s, about 5.5 reference runs (2 s after the cut)
     - 6 s on 8 cores

The plan gives ``hakdropsizer size`` 5 minutes on 2 cores of the faster
machine. Here it took 9.2 minutes on 2 cores before the cut, four fifths of
it in the comparator's 75 candidate runs, and 134 s after it, so it now
fits even on the slower machine.

Regulation runs
---------------

A whole-regulator run on the schematic holds about 2,900 devices: 64
``dfstp_1`` of 32 transistors, 64 ``mux2_1`` of 12, the comparator, the
switches and the MIM units. Every trial below ran on this machine with one
ngspice thread, at tt and 1 mA unless it says otherwise, while other runs
shared the machine, so its CPU times carry the spread of a loaded host. The
figures that a trial had to hold within 5% are the window's mean error, its
lowest VOUT and iq.

Where the time goes. A run starts with 5 to 8 s of parsing, 12 to 15 s of
subcircuit expansion and the operating point with ``.ic``, which took about
40 s with KLU. Each period then costs 8 to 10 s with two to four runs on the
machine and about 13 s with eight (``signoff run`` of commit 1f7bd43 at
tt and ss -40 C, 1 mA: 544 and 556 s for 36 periods). A period holds about
100 time points with six Newton iterations each, and most of the points lie
within 3 ns of the two clock edges, so the 10 ns longest step costs little.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Trial
     - Outcome
   * - ``set ng_nomodcheck`` in the start-up file, with and without, over
       2.5 periods of the bench deck
     - Same VOUT to seven digits, 75 and 72 s of CPU. With the model
       sections read as includes the model check costs nothing that shows;
       the setting stays in our driver and in ``[spice] init``. It also
       hides a device that fails BSIM4's parameter check, so ``make`` runs
       our model check of every device size without it (the Regulator
       notes; 20 s of CPU, about five reference runs).
   * - the noise sample on a second source in series with the reference
     - A 2.5-period run took more than 4 minutes where the deck with one
       source took about 1; the Newton iterations per time point rose from
       about six to sixteen. The noise now rides on the reference source
       itself.
   * - SPARSE against KLU, 2.5 periods
     - The operating point with ``.ic`` took about 140 s with SPARSE and
       about 40 s with KLU, with the same solution. KLU is used.
   * - abstol 1e-12 A (the default) against 1e-10 A
     - With 1e-12, three of four short decks stopped at a rising clock edge
       with a time step too small, naming the reset source's branch current
       (gate charge only). With 1e-10 all ran, as they did with the reset
       input fed through 1 kohm from ``vccd``. Over 4 + 32 periods the mean
       error stayed at 1.274 mV, the lowest VOUT at 1.49108 V and iq moved
       from 16.012 to 16.026 uA (0.09%).
   * - trapezoidal against Gear, with KLU and abstol 1e-10, 4 + 32 periods
     - 293 s against 398 s of CPU, but the loop settled into another limit
       cycle: mean error -2.83 against 1.27 mV and iq 13.3 against 16.0 uA.
       Gear stays.
   * - reltol 2e-3, trtol 20 and chgtol 1e-13, each against the defaults
       over 11.5 periods from code 24 at 0.5 mA
     - Each changed the limit cycle (reltol: mean error +5.8 mV and 38
       against 23 mV of ripple; trtol and chgtol: a lowest VOUT of 1.472
       against 1.488 V). Rejected.
   * - a settle of 4 periods against 16 from the predicted state
     - The same mean error (1.274 mV), lowest VOUT (1.49108 V) and iq
       (16.01 uA) to four digits over the 32-period window: the limit cycle
       had repeated from the start. The settle is 4 periods.
   * - a clock edge of 500 ps against 100 ps, 4 + 32 periods
     - 399 s against 398 s of CPU, and another limit cycle (mean error
       0.82 against 1.27 mV). The bench keeps 100 ps.
   * - a longest step of 20 ns against 10 ns, 4 + 32 periods
     - 384 s against 398 s of CPU, and another limit cycle (mean error
       2.78 against 1.27 mV). The bench keeps 10 ns.

The predictor's post step
~~~~~~~~~~~~~~~~~~~~~~~~~

After each regulation run the bench runs the loop predictor on the run's
own inputs (the Regulator notes, "The predictor on the run's own inputs").
Its ngspice runs are the map (the whole netlist with ``.ic``, 41 levels of
11 ns each: its operating point with ``.ic`` is most of it), the trip
point (14 short transients of the comparator and three cells) and the
kickback (two); the loop itself takes well under a second of Tcl. In the
``signoff sim`` runs of 2026-12-24 at 0.5 mA, with 8 to 12 runs sharing
the 8 cores:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Runs
     - post step, s of CPU
     - run, s of CPU
     - ratio
   * - schematic, the five corners
     - 69 to 148
     - 485 to 858
     - 0.09 to 0.20
   * - our extraction, the five corners
     - 100 to 229
     - 761 to 1,025
     - 0.12 to 0.26
   * - schematic, tt from the three entries (112 periods)
     - 63 to 68
     - 1,533 to 1,568
     - 0.04

In the CI run of 8e5bbfa (schematic, with the sign-off's other runs and
the tests beside it) the post step of the fifteen regulation runs took 70 to
173 s of CPU against the runs' 450 to 1,282 s, a ratio of 0.06 (tt,
0.1 mA, the longest run with its load step) to 0.24, and 1,421 s in all
against the runs' 9,434 s (0.15).

In ``tests/runprediction.test`` on a machine shared with one other run the
map of the schematic at code 24 took 36.8 s, about ten reference runs; the
trip point 1.4 s and the kickback 1.5 s. A DC sweep of the same circuit
took about 10 s of CPU a point, against 0.3 to 0.7 s a level here.

Bypass trial
~~~~~~~~~~~~

A limit cycle either keeps every decision or flips one and runs on in
another mode, so a solver setting is judged by the register's code, bit by
bit, at the start of every period of the settle and the window, and not by
a band on the figures. Each point ran twice with ``signoff sim
signoff/dldo_sky130.toml regulation --schematic`` on 2026-12-23, in the
working tree of 7594e1d with the code writer of 597a1f0 (the same
regulator and bench), once with ``-D solver=plain`` (``method=gear klu
abstol=1e-10``) and once with ``-D solver=bypass`` (the same and
``bypass=1``). The six runs ran side by side, each with one ngspice thread
and its own folder. Each pair was compared with ``hakdropsizer
compare-codes``. The points are the three nearest a limit, and none of them
carries a stretch step.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Point
     - Codes over 37 period starts
     - Figures, plain / bypass
     - CPU, plain / bypass
   * - ss -40 C, 0.1 mA
     - the same, every bit
     - mean error 0.080 / 0.082 mV, iq 15.017 / 14.995 uA
     - 344.5 / 250.9 s
   * - ff -40 C, 0.5 mA
     - the same, every bit
     - mean error 3.89 / 3.89 mV, ripple 30.311 / 30.302 mV, iq
       16.981 / 16.949 uA
     - 425.6 / 289.0 s
   * - tt, 1 mA
     - the same up to period 14; at the start of period 15 plain reads 49
       units and bypass 47. Over periods 13 to 21 the codes run 49 48 49
       48 47 48 49 48 49 with plain and 49 48 47 48 49 48 47 48 49 with
       bypass, and they agree again from period 21 on
     - mean error 1.33 / 0.82 mV, lowest VOUT 1.49107 / 1.49107 V, iq
       16.544 / 16.312 uA
     - 319.1 / 233.3 s

``bypass=1`` saved 27 to 32% of the CPU, but at tt and 1 mA it flipped the
decision of period 14, and the mean error moved by half a millivolt. The
rule was that bypass is used only if the codes are the same at all three
points, so no bench uses it. The solver stays ``plain``; ``bypass`` stays in
the bench's list for the trial, which is to be repeated on the extracted
netlist once the regulator is laid out.

Gated rows: the cost of a period
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The regulation deck at tt and 1 mA before the gated rows (from the CI run of
850a65e) and after them (``signoff sim`` in the working tree of the gated
rows), each stopped after 1 ns and after 20 periods. The four runs ran
side by side on the quiet machine on 2026-12-23, with one thread each:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Deck
     - Start (1 ns)
     - 20 periods
     - A period
     - Time points
   * - every row clocked and steered
     - 18.5 s
     - 185.2 s
     - 8.3 s
     - 2,336
   * - gated rows
     - 22.4 s
     - 222.2 s
     - 10.0 s
     - 2,462

Without ``bypass`` ngspice evaluates every device at every Newton
iteration, quiet or not. The gated rows cost 20% more a period, because
they add the clock gates, the hold latches and the enable cells (224
transistors in place of the four ``clkbuf_4``, 8% more devices) and 5% more
time points. The review's trial cut a period by a
quarter only on top of ``bypass=1``. The bypass trial was repeated on the
gated rows (same points and commands as above, working tree of the gated
rows). At ss -40 C and 0.1 mA and at ff -40 C and 0.5 mA the codes were
the same, every bit, over 37 period starts (359.6 and 509.0 s of CPU
plain, 229.2 and 324.4 s with bypass). At tt and 1 mA
they parted at the start of period 15, exactly where they parted before the
gates (358.1 s against 230.6 s, mean error 0.82 against 0.31 mV). So
bypass stays out.

Memory of a whole-block run
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first CI run of 597a1f0 ran the test files eight at a time, each with
a pool as wide as the cores, beside ``signoff run -j 8``. The kernel ran
out of memory and killed the two longest regulation runs (tt at 0.1 and
0.5 mA, exit status 137; the one that the kernel log names held 2.15 GiB). Measured afterwards with
``/usr/bin/time -v`` on the tt deck, four runs side by side:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - Largest resident size
     - User CPU
   * - 3 periods, every vector kept
     - 1.88 GiB
     - 34.2 s
   * - 3 periods, ``save`` of VOUT, the supply current and the 64 gates
     - 1.86 GiB
     - 32.1 s
   * - 30 periods, every vector kept
     - 2.14 GiB
     - 235.0 s
   * - 30 periods, the same ``save``
     - 1.86 GiB
     - 218.9 s

About 1.86 GiB is held before the first time point, whatever is saved.
The comparator's reference run holds 44 MiB. The regulation, start-up and
dropout benches now save only the vectors that they read. ``make test``
counts the whole-block runs that fit in memory at 2.2 GiB each: 10 on
this machine's 23.5 GiB. It gives two of them to the tests, two files at a time
with one ngspice run each, and the rest to ``signoff run -j``, never more
than the cores. In the CI run of 0f806f2 the most memory in use was
17.5 GiB with ten ngspice runs (``free``, sampled every 20 s).

Dropout, start-up and register-timing runs
------------------------------------------

CPU time of each bench run in the CI run of commit 325508d on
2026-12-22 (reference run 3.69 s), from the bench's own print, ngspice's
user plus system time, with up to eight runs on the machine.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Bench
     - tt
     - ss -40 C
     - ss 125 C
     - ff -40 C
     - ff 125 C
     - Run
   * - dropout, 12 periods
     - 89 s
     - 94 s
     - 76 s
     - 106 s
     - 89 s
     - ramp of ten periods
   * - start-up, 2 periods of reset, then 102 at 1 mA
     - 689 s
     -
     -
     -
     -
     - climb of 49 periods
   * - register timing, two runs of one period
     - 69 s
     - 89 s
     - 62 s
     - 67 s
     - 67 s
     - both runs together

The start-up run costs about 7 s a period, less than a regulation period
(8 to 13 s). The bench first runs the reset alone (two periods) and
runs the whole start-up only when all 64 gates were held off. Under the
``set_b_tied_high`` fault the reset run finds no gate off, so the fault
costs that short run, 35 s of CPU (the bench command run outside
signoff with its variables set, on a patched copy, 2026-12-22). Before the split the fault ran the whole bench: 747 s planted
alone with ``signoff run --only faults``, and in the CI run of the branch's
commit b7a9a31 the faults check took 691 s, almost all of it this run, at
the end of the sign-off. The split costs the normal run one more operating
point and two periods. The whole start-up took 700 s of CPU in the CI
run of b7a9a31, before the split and with the earlier PULSE clock, and 689 s
in the CI run of 325508d after it, so the extra reset run is lost in the
spread between runs.

Trial: DC sweep against ramp for the dropout figure at tt (``signoff sim``,
2026-12-22, the register held by ``.nodeset`` in the DC sweep):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - Figure
     - CPU
   * - DC sweep of the load, 100 steps
     - 1.4330 mA
     - 874 s
   * - ramp of ten periods, VIN current at the crossing
     - 1.4300 mA (0.2% below)
     - 88 s

The two agree within 1%, and the ramp costs a tenth, so the bench ramps.
The DC sweep's operating point fell back on source stepping, and an
operating point alone at no load, on the same deck, settled with every
flip-flop off in spite of ``.nodeset``. The DC bench's register state
thus rests on where the stepping leaves the flip-flops, while the ramp
starts from ``.ic``.
