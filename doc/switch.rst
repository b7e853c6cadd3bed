Unit switch and loop predictor
==============================

Each of the 64 register bits drives the gate of one unit switch, a
``sky130_fd_pr__pfet_01v8`` between ``vin`` and ``vout`` with its
n-well on ``vin``. A bit of 0 turns its unit on, so the code is the number
of units that are on. The unit must be strong enough that all 64 hold the
load at the weakest corner, and weak enough that one step of the code does
not make the ripple too large at the strongest corner. The loop predictor
tells us how large that ripple is before any transistor-level run of the
whole regulator exists.

Sizing the unit
---------------

``hakdropsizer size`` sweeps VOUT from 0 V to VIN in 10 mV steps on a grid
of unit sizes: L of 0.15, 0.25, 0.35, 0.5, 0.6, 0.7, 0.8 and 1.0 um, and W
from 0.84 um (twice the kit's minimum, so that the half-width fault is still
a legal device) to 2.0 um in 0.02 um steps. Each unit sits behind its share
of the wiring. Before the switch row was laid out that was the target's
estimate, 100 ohm at the drain. Now it is the switch row's extracted
wiring, 276.4 ohm at the source and 240.0 ohm at the drain, which
``hakdropsizer wiring`` measures after every build (Controller, switch
row and capacitor layout notes, section "Wiring of the switch row"). The
sweeps run at the five process corners of the kit (tt, ss, ff, sf and fs),
one ngspice session each, with -40, 27 and 125 C looped inside the
session, so the whole characterisation is five kit loads.

For each size the tool then finds its own weakest corner and temperature at
VOUT 1.47 V. The weakest point moves with L. At L 0.15 to 0.25 um it is
cold, at longer L it is hot, and for most sizes the weakest process is sf
rather than ss. A size qualifies when 64 units carry 1.25 times 1 mA at that
point, so each unit needs 19.53 uA. The first three qualifying widths of
each length are the candidates.

The candidates are ranked by their predicted worst ripple at 0.5 mA (the
ripple row's load) over the five corners of the specification. The ripple
is also taken at 99% and 101% of the unit table, because the ripple jumps
between limit-cycle modes (design review R4), and a size that looks good on
the nominal table alone may sit right next to a mode edge. In the build of
2026-12-21 the nominal ripple ranged from 9 to 11 mV for several sizes, but
their worst over the three tables was 25 to 29 mV. With the estimated
wiring the tool took W 1.30 um L 0.8 um at 25.3 mV. With the measured
wiring it takes W 1.62 um L 1.00 um at 24.4 mV, with ss -40 C as its worst
corner, ahead of W 0.86 um L 0.5 um at 24.7 mV.

Unit current of the chosen size at VOUT 1.47 V, measured wiring included,
in uA (``hakdropsizer size``, build of 2026-12-23):

.. list-table::
   :header-rows: 1

   * - Process
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 23.32
     - 22.15
     - 21.09
   * - ss
     - 22.04
     - 20.96
     - 19.98
   * - ff
     - 24.65
     - 23.39
     - 22.24
   * - sf
     - 21.24
     - 20.46
     - 19.74
   * - fs
     - 25.39
     - 23.85
     - 22.44

The weakest point is sf at 125 C, where 64 units carry 1.264 mA, a margin
of 1.264 against the 1.25 needed. The spread from the weakest to the
strongest point is 1.29.

The sizing test runs 64 separate instances of the chosen unit, each on its
own wiring resistor, at every process corner and temperature, and fails
when the least array current falls below 1.25 mA at VOUT 1.47 V or when
the sizing's own figure at its weakest point disagrees with the array by
more than 0.5%. The fault ``ff_unit_current`` plants a sizing that looks
for the weakest point among the FF sweeps only. It then takes W 0.84 um
L 0.6 um, whose 64 units carry only 1.13 mA at ss 125 C, and the sizing
test fails.

The loop predictor
------------------

The predictor follows the Simulink model of West's thesis ("Techniques for
Digital Low Dropout Regulator Modeling and Transient Response
Enhancement", Section 5.2) in discrete time. At each rising clock edge the
comparator takes the sign of VOUT plus one Gaussian noise sample minus
VREF. The code moves by one step 5 ns later (the ready-clocked update of
design review R1) and saturates at 0 and 64. Between edges the capacitor
integrates the code's current minus the load, in Runge-Kutta steps. The
current is the code times the unit table of the corner at VOUT, so the
drop of the unit's current as VOUT rises is kept. The load carries nothing
at 0 V and rolls off linearly below 0.2 V. The noise has the comparator's
design target of 0.3 mV rms and a fixed seed.

A point is one load at one corner. The predictor enters it from three
states: from reset (code 0, VOUT 0 V), and from the end of a run at 0.1 mA
and at 1 mA. Each entry runs 64 periods, then settles for 16 and measures a
window of 32, the window of the specification's rows. The point reports the
worst ripple of the three entries with its entry and the state at the start
of the settle, the mean error of the largest magnitude, and the lowest
VOUT. The regulation bench is to start from that state, so that it
measures the same window.

``hakdropsizer predict`` prints a table per corner for 0.1 to 1 mA in steps
of 50 uA, with the ripple at the nominal table and at 99% and 101% of it,
and the maximum load with every unit on at VOUT 1.47 V. It saves the table
with the sizing (``build/NAME/prediction.tcl``), because the prediction
rows are to compare the pre-layout prediction with the benches (second
review, case 5). The tolerances are 5% for the maximum load and 25% for the
ripple. A point costs about 70 ms of Tcl, and the whole table about 7 s.

Predicted figures of the chosen size (``hakdropsizer predict``, build of
2026-12-23, W 1.62 um L 1.00 um with the measured wiring):

.. list-table::
   :header-rows: 1

   * - Corner
     - Maximum load (mA)
     - Ripple at 0.5 mA (mV)
     - At 99% / 101% (mV)
     - Largest mean error, 0.1 to 1 mA (mV)
   * - tt
     - 1.418
     - 23.70
     - 9.02 / 21.89
     - 4.62
   * - ss -40 C
     - 1.410
     - 24.39
     - 9.17 / 22.38
     - 4.24
   * - ss 125 C
     - 1.279
     - 19.11
     - 20.50 / 8.27
     - 6.92
   * - ff -40 C
     - 1.577
     - 10.45
     - 24.22 / 10.40
     - 5.59
   * - ff 125 C
     - 1.423
     - 22.99
     - 8.90 / 21.46
     - 5.21

So the ripple row (40 mV at 0.5 mA) and the mean error row (20 mV) hold in
the model at every corner (design review R1). At 0.1 mA the ripple is
40 to 95 mV, because one unit is then a fifth of the load. No row limits
the ripple there, but the replica timer sees it (design review R9).

The output model of the thesis (Section 5.2, Equation 12) is printed with
the table, with the drop VIN - VREF and a series resistance of 0.5 ohm for
the capacitor array. At 0.1 mA the switches look like 3 kohm, and with
100 pF the pole lies at 0.53 MHz.

How it is checked
-----------------

A behavioural ngspice deck of the same loop, built from the same unit table
and noise samples (the table as a ``pwl()`` of VOUT times the rounded code,
the decision sampled into a hold node, the code stepped by a current
pulse), gives the same ripple within 0.1% and the same end code at
ff -40 C 0.5 mA and at tt 0.1 mA (both for the unit of 2026-12-21,
W 1.30 um L 0.80 um). That unit's current at tt 27 C and 1.47 V, 22.87 uA
in the table, was 23.37 uA by a square-law hand calculation from the
unit's threshold and its current at 10 mV. The predictor's maximum
load at each corner agrees within 0.5% with the sizing test's fresh run of
64 separate units there. The output model is checked
against the thesis's worked values (50 mV, 100 uA, 10 ohm and 100 nF).

The dropout bench compares the table's maximum load with its own (row
load_prediction), and the regulation bench's post step runs the predictor
again on each run's own inputs (row ripple_prediction; the Regulator
notes, "The predictor on the run's own inputs").

The design figure
-----------------

The table's ``design_mv`` column is the ripple to design for: the worse
limit-cycle mode within the map's measured uncertainty, the largest of the
ripple at the nominal map and at 99% and 101% of it. The unit sizing ranks
its candidates by the same figure, its worst over the corners. At 0.5 mA
against the bench's ripple in the ``signoff sim`` runs of 2026-12-24
(working tree of 01debab; schematic / our extraction):

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - design_mv
     - bench, schematic
     - bench, our extraction
   * - tt
     - 23.70
     - 22.43
     - 21.39
   * - ss -40 C
     - 24.39
     - 20.83
     - 19.77
   * - ss 125 C
     - 20.50
     - 8.18
     - 19.01
   * - ff -40 C
     - 24.22
     - 12.18
     - 11.50
   * - ff 125 C
     - 22.99
     - 23.88 (above it)
     - 22.87

It bounds the bench everywhere but at ff 125 C on the schematic, where it
falls 0.89 mV short. That is about the comparator's kickback (0.8 to
0.9 mV a decision, the Regulator notes), which the table's loop leaves out
while the post step's loop has it. ``tests/predictor.test``
predictor-design-bounds-bench checks the figure against the bench at tt,
where the issue asks for it, from ``tests/cases/bench/ripple_tt_0p5ma.txt``.

The thesis's loop, the second mode
----------------------------------

``hakdropsizer predict`` also runs the loop of the thesis's Figure 30
(Section 5.2) in discrete time, and ``hakdropsizer thesis-loop`` runs it on
any inputs (the clock, the unit current, the number of units, the load
with its step, dV/I, R and C). At each clock edge the comparator latches
the sign of VREF less VOUT. The integrator z/(z-1) adds it to the code,
between 0 and all units, and a zero-order hold keeps the code over the
period. The gain of one unit's current makes it a current, the load is
taken off, and R(s) of Equation 12 turns the net current into VOUT less
VREF. R(s) is discretised exactly for a current held over each period:
with tp = (R + dV/I) C and tz = R C the pole's state moves as
x(k+1) = a x(k) + (1 - a) i(k) with a = exp(-T/tp), and the output is
dV/I (tz/tp i + (1 - tz/tp) x). ``tests/outputmodel.test`` checks a held
current step against the closed form of R(s)'s step response at 0+, one
and five periods, the limit cycle between two codes at a load between
them, the climb after a load step, both ends of the code, and missing,
non-positive, garbled and unknown inputs.

Both modes at 0.5 mA, with the unit current of each corner's table at VREF,
dV/I = 0.3 V / 0.5 mA = 600 ohm, 0.5 ohm and 100 pF (the build's
``prediction.rpt``):

.. list-table::
   :header-rows: 1
   :widths: 20 26 26 28

   * - Corner
     - map model, mV
     - thesis's loop, mV
     - bench, schematic, mV
   * - tt
     - 23.70
     - 8.45
     - 22.43
   * - ss -40 C
     - 24.39
     - 8.45
     - 20.83
   * - ss 125 C
     - 19.11
     - 17.41
     - 8.18
   * - ff -40 C
     - 10.45
     - 9.44
     - 12.18
   * - ff 125 C
     - 22.99
     - 8.44
     - 23.88

Why they differ. R(s) is small-signal and linear in the current: the
switches are a fixed dV/I, so VOUT settles within about one pole time
constant (60 ns at 600 ohm and 100 pF, less than the 100 ns period) to
dV/I times the net current, and one unit's 20.6 uA moves it by 12.4 mV. In
the map model the capacitor integrates the code's current from the unit's
I-V table less the load, so VOUT ramps through the period and the loop
falls into the four-period mode 24 25 24 23, which the run of the
transistor bench shows at tt; the thesis's loop sits in a two-period mode
(24 25, or 21 22 at ff -40 C) at every corner but ss 125 C, where it cycles
26 27 28 27. It also updates at the clock edge, where the
map model and the circuit update 3 to 7 ns later. Its ESR zero (tz = 50 ps
here) barely shows at 10 MHz. For the step from 0.1 to 1 mA the thesis's
loop, with dV/I taken at the lower load (3 kohm, as the thesis does), gives
a valley of about -2.2 V: the linear model is far outside its range there.
The circuit's VOUT falls by 1,435 mV (the undershoot row's figure on the
schematic, CI run of deed65e), to about 65 mV, because a climb of one code
a period cannot follow the tenfold step on 100 pF. The map model is the one that the sizing and the benches
use; the thesis's loop is printed beside it.
