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
