Run times
=========

CPU time of the comparator's runs, measured on 2026-12-21 on an 8-core
machine of the project's CI kind, in a clean clone of commit 2360888 (the
CI run of that day). CPU time is user plus system time of the command and
its children, as ``/usr/bin/time`` and the shell's ``times`` report it.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Run
     - CPU time
     - Wall time
   * - one ``comparator_noise`` run (tt, extracted netlist, 2000 cycles at
       each of two differences)
     - 38.7 s
     - 38.7 s
   * - one ``comparator_offset`` sample (tt, extracted netlist, 16 short
       transients)
     - 2.0 s
     - 2.0 s
   * - ``signoff run signoff/dldo_sky130.toml`` (5 noise runs, 200 offset
       samples, DRC, LVS, extraction, the centroid fault)
     - 644 s
     - 86 s on 8 cores
   * - ``hakdropsizer size`` (matching study, 15 candidates at 5 corners),
       with ``taskset -c 0,1``
     - 268 s
     - 137 s on 2 cores
   * - ``make test`` (build, tests, sign-off), in ``.ci/run`` of commit
       8b0f4eb
     - 25.0 min
     - 303 s on 8 cores

The tests take about two thirds of ``make test``. The noise emulation test
alone runs five noise figures at 4000 cycles (about 10 CPU minutes), and the
matching second opinion runs 41 ngspice starts. On a 2-core CI machine
``make test`` should take about 13 minutes.

The budget of the plan is 100 core-minutes for the whole CI run with all
three configurations and their faults. The comparator's share today is 25
core-minutes, of which the sign-off is 11. The allocation across the
regulator, the timer and the SG13G2 configuration (second review, case 6) is
still open: the regulation runs of step 3 must be timed before it can be set.

Unit switch and loop predictor
------------------------------

Measured on 2026-12-21 on an 8-core machine of the project's CI kind, in
the working tree of the commit that added the unit switch sizing. This
machine is of the slower kind. One reference run, the comparator offset
sample at tt on the schematic with one ngspice thread and seed 1, took
10.1 to 11.5 s of CPU here, kit load included.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Run
     - CPU time
     - Wall time
   * - ``hakdropsizer size`` with ``taskset -c 0,1`` (matching study,
       15 comparator candidates at 5 corners, unit sweeps at 5 process
       corners)
     - 1060 s (about 100 reference runs)
     - 553 s on 2 cores
   * - the unit switch part alone (``size --only switch``: five sweep
       sessions of 472 sizes, 24 candidates predicted at 5 corners and
       3 maps)
     - 100 s (about 10 reference runs)
     - 36 s on 8 cores
   * - ``hakdropsizer predict`` (5 corners, 19 loads, 3 maps, 3 entries)
     - 7 s of Tcl
     - 7 s
   * - one predictor point (one load at one corner, 3 entries)
     - 40 to 70 ms
     -
   * - ``hakdropsizer sizing-test`` (5 sessions of 64 units)
     - 28 s (about 3 reference runs)
     - 6 s on 8 cores
   * - ``make tests`` (162 tests) with ``taskset -c 2-7``
     - 2565 s (about 250 reference runs)
     - 732 s on 6 cores

The plan gives ``hakdropsizer size`` 5 minutes on 2 cores of the faster
machine. Here it took 9.2 minutes on 2 cores, four fifths of it in the
comparator's 75 candidate runs. The plan's budget of 1,800 reference runs
for 60 CPU-minutes counts a reference run as 2.0 s on the faster machine,
so the 100 reference runs of the sizing come to about 200 s of CPU there,
or about 100 s on 2 cores.
