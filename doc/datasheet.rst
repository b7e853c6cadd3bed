.. Written by hakdropsizer datasheet from the figures of the CI run of
   2525cc8 (2026-12-24): tests/fixtures/datasheet/ci-2525cc8/table.md,
   tests/fixtures/datasheet/ci-2525cc8/values.csv,
   tests/fixtures/datasheet/ci-2525cc8/prediction.rpt, signoff/pending,
   signoff/dldo_sky130.limits.toml, signoff/dldo_sky130.toml and
   tests/fixtures/datasheet/stretch-2026-12-24

dldo_sky130 datasheet
=====================

``dldo`` is a comparator-based digital LDO on sky130. It holds VOUT at VREF
(1.5 V) from VIN (1.8 V) for loads of 0.1 to 1 mA. Once a period of the 10
MHz clock a StrongARM comparator compares VOUT with VREF, and the controller
moves its 64-unit thermometer register one code up or down, which turns one
unit switch on or off. The 100 pF MIM output capacitor holds VOUT between
the updates. The block is laid out whole, with the controller and the switch
row under the capacitor's plates, and signoff judges every row below on our
extraction of that layout.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Description
   * - ``vin``
     - inout
     - input supply, the sources and n-wells of the unit switches
   * - ``vccd``
     - inout
     - supply of the comparator and the controller
   * - ``vss``
     - inout
     - ground of the comparator, the controller and the MIM bottom plates
   * - ``vref``
     - in
     - reference that VOUT follows, from a low-impedance source. The comparator draws charge from it at every rising clock edge. A resistive reference must be decoupled at the pin; undecoupled, its dip shifts the trip point and the mean VOUT error leaves the specification's limit.
   * - ``vout``
     - out
     - regulated output, the switch drains and the MIM top plates
   * - ``clk``
     - in
     - clock of the comparator, whose decision clocks the register
   * - ``rst_n``
     - in
     - active-low reset, which holds every unit switch off while low. Hold it low until vccd is up, because the register has no power-on preset.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - VIN
     - 1.8 V
   * - VREF
     - 1.5 V
   * - VREF source
     - low impedance (every figure here is taken with an ideal 1.5 V source)
   * - Clock (``clk``)
     - 10 MHz
   * - Load current
     - 0.1 to 1 mA
   * - Output capacitor
     - 100 pF MIM

signoff runs each row at the corners that it names, or else at every corner
of the specification:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Process
     - Temperature (C)
     - VDD (V)
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 27
     - 1.8
     - typical
     - typical
   * - ss_cold
     - ss
     - -40
     - 1.8
     - high
     - high
   * - ss_hot
     - ss
     - 125
     - 1.8
     - high
     - high
   * - ff_cold
     - ff
     - -40
     - 1.8
     - low
     - low
   * - ff_hot
     - ff
     - 125
     - 1.8
     - low
     - low

Specification
-------------

Every ``[[spec]]`` row of ``signoff/dldo_sky130.limits.toml`` and
``signoff/dldo_sky130.toml``, in signoff's order. Worst is the figure of
least margin to the limit over the row's runs, and Where is the run that
gave it. Status is signoff's verdict, except that a row that stands in
``signoff/pending`` is open, with the first words of its reason (Open items
below). A stretch row gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 12 26 11 9 6 12 10 14

   * - Row
     - Description
     - Limit
     - Worst
     - Unit
     - Where
     - Run
     - Status
   * - ``startup_gates_off``
     - register outputs that hold their switch off while rst_n is low, entered from a mixed code
     - at least 64
     - 64
     - gates
     - tt iload=0.001
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``startup_vout_min``
     - lowest VOUT from power-up with rst_n low through its release at 1 mA
     - at least -0.1
     - -6.18743e-05
     - V
     - tt iload=0.001
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``startup_vout_error``
     - mean VOUT minus VREF over 32 periods after the code has settled from rst_n release
     - at least -20, at most 20
     - 2.735
     - mV
     - tt iload=0.001
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``vout_error``
     - mean VOUT minus VREF over a fixed window of 32 clock periods in steady state
     - at least -20, at most 20
     - 5.31
     - mV
     - tt iload=0.0001
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``ripple``
     - peak-to-peak VOUT over the same 32-period window, with the comparator noise applied as one Gaussian sample per period
     - at most 40
     - 22.861
     - mV
     - ff_hot iload=0.0005
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``load_1ma``
     - lowest VOUT over the 32-period window while the block holds 1 mA
     - at least 1.47
     - 1.49171
     - V
     - ff_cold iload=0.001
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``iq``
     - mean current of the controller and comparator supply
     - at most 100
     - 29.078
     - uA
     - ff_hot iload=0.001
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``max_load``
     - load at which VOUT falls to 1.47 V with every unit switch on
     - at least 1
     - 1.2897
     - mA
     - ss_hot
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``comparator_noise``
     - input-referred noise from the decision statistics, with sources sized from .noise
     - at most 1
     - 0.242211
     - mV rms
     - ff_hot
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``comparator_offset``
     - input offset, sigma over 40 fixed-seed mismatch samples
     - at most 8
     - 1.7457865795218015
     - mV
     - tt, sigma of 40 samples
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``load_prediction``
     - magnitude of the loop predictor's maximum-load error against this bench
     - at most 5
     - 1.06109
     - \%
     - ff_cold
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``ripple_prediction``
     - magnitude of the loop predictor's ripple error against this bench
     - at most 25
     - 1.54459
     - \%
     - ss_cold iload=0.0005
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``undershoot``
     - VREF minus lowest VOUT after a 100 uA to 1 mA step with a 100 ns edge
     - at most 100
     - 1449.66
     - mV
     - tt iload=0.0001
     - CI run of 2525cc8 (2026-12-24)
     - open (missed: 1450 mV on our extraction ...)
   * - ``settling``
     - from the load step until VOUT stays within the steady-state ripple band
     - at most 5
     - 4.92513
     - us
     - tt iload=0.0001
     - CI run of 2525cc8 (2026-12-24)
     - met (stretch)
   * - ``line_regulation``
     - change of mean VOUT over a 1.8 V to 1.9 V step of VIN
     - at most 5
     - 33.08
     - mV/V
     - tt iload=0.0005
     - CI run of 2525cc8 (2026-12-24)
     - open (missed: 33.1 mV/V on our extraction ...)
   * - ``area``
     - bounding box of the whole regulator, output capacitor included
     - at most 60000
     - 58367.2596
     - um2
     - the bounding box of dldo
     - CI run of 2525cc8 (2026-12-24)
     - met (stretch)
   * - ``comparator_offset_corners``
     - input offset, sigma over 40 fixed-seed mismatch samples, at every corner
     - at most 8
     - 1.9877920205553727
     - mV
     - ff_hot, sigma of 40 samples
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``comparator_offset_budget``
     - input offset sigma that leaves three sigma plus the loop's 12 mV mean error within the 20 mV VOUT error limit
     - at most 2.667
     - 1.9877920205553727
     - mV
     - ff_hot, sigma of 40 samples
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``max_load_ss``
     - load at which VOUT falls to 1.47 V with every unit switch on, at the ss corners
     - at least 1
     - 1.2897
     - mA
     - ss_hot
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``register_setup``
     - first register clock minus the last flip-flop data change after a direction change, worst of both changes
     - at least 0
     - 1.49955
     - ns
     - ff_cold
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``register_capture``
     - register bits that did not take their data at the two direction changes
     - at most 0
     - 0
     - bits
     - tt
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``register_gating``
     - row clocks that rose in a quiet row or stayed low in an enabled one, over the bench's steps
     - at most 0
     - 0
     - rows
     - tt
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``register_enable_settled``
     - first clock edge of an enabled row less the last change of its enable before it, least over the bench's steps
     - at least 0
     - 97.3836
     - ns
     - ss_cold
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``comparator_noise_budget``
     - input-referred noise at every corner, within the sigma that the regulation bench injects on VREF
     - at most 0.2745
     - 0.242211
     - mV rms
     - ff_hot
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``error_offset_budget``
     - magnitude of the mean VOUT error plus three sigma of the comparator offset as budgeted (2.667 mV), at every corner and load
     - at most 20
     - 13.31
     - mV
     - tt iload=0.0001
     - CI run of 2525cc8 (2026-12-24)
     - met
   * - ``offset_trough_budget``
     - VREF minus the lowest VOUT at 1 mA, plus three sigma of the comparator offset
     - at most 30
     - 16.291
     - mV
     - ff_cold iload=0.001
     - CI run of 2525cc8 (2026-12-24)
     - met

Stretch rows at every corner
----------------------------

The stretch rows are judged at tt, and the stretch run of 2026-12-24
(signoff sim -D stretch=all) measured them at the other corners, with the
load and VIN steps appended at every corner. Each figure at a corner where
the CI run of 2525cc8 (2026-12-24) measured the row is that run's.

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 13 13 13 13 13

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``undershoot``
     - at most 100
     - mV
     - 1449.66
     - 1453.44
     - 1429.14
     - 1449.04
     - 1442.65
   * - ``settling``
     - at most 5
     - us
     - 4.92513
     - 4.92504
     - 4.93199
     - 4.82503
     - 4.82846
   * - ``line_regulation``
     - at most 5
     - mV/V
     - 33.08
     - 23.16
     - 21.17
     - 58.6
     - 5.16

Loop prediction
---------------

The loop predictor (``hakdropsizer predict``) gives per corner the maximum
load with every unit on and, at each load, the ripple to design for (the
worse limit-cycle mode within the unit map's uncertainty) and the mean error
of VOUT. Beside them stand the worst bench figures of the same corner and
load from the CI run of 2525cc8 (2026-12-24), of the rows ``max_load``,
``ripple`` and ``vout_error``. A bench cell is empty where the row is not
measured.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Maximum load, predicted (mA)
     - Maximum load, bench (mA)
   * - tt
     - 1.418
     - 1.43149
   * - ss_cold
     - 1.410
     - 1.42391
   * - ss_hot
     - 1.279
     - 1.2897
   * - ff_cold
     - 1.577
     - 1.5944
   * - ff_hot
     - 1.423
     - 1.43682

.. list-table::
   :header-rows: 1
   :widths: 16 14 17 17 18 18

   * - Corner
     - Load (mA)
     - Ripple, design (mV)
     - Ripple, bench (mV)
     - Mean error, predicted (mV)
     - Mean error, bench (mV)
   * - tt
     - 0.1
     - 91.86
     -
     - 4.62
     - 5.31
   * - tt
     - 0.5
     - 23.70
     - 21.39
     - -0.68
     - 0.757
   * - tt
     - 1.0
     - 15.13
     -
     - 0.30
     - 1.353
   * - ss_cold
     - 0.1
     - 92.83
     -
     - -1.77
     - 1.652
   * - ss_cold
     - 0.5
     - 24.39
     - 19.76
     - -1.72
     - 1.019
   * - ss_cold
     - 1.0
     - 16.04
     -
     - 0.43
     - 0.902
   * - ss_hot
     - 0.1
     - 53.86
     -
     - 6.92
     - 4.626
   * - ss_hot
     - 0.5
     - 20.50
     - 19
     - 0.13
     - 2.369
   * - ss_hot
     - 1.0
     - 12.88
     -
     - -0.24
     - 0.089
   * - ff_cold
     - 0.1
     - 68.03
     -
     - 3.12
     - 3.259
   * - ff_cold
     - 0.5
     - 24.22
     - 11.502
     - -3.70
     - 1.971
   * - ff_cold
     - 1.0
     - 17.45
     -
     - 1.16
     - 1.312
   * - ff_hot
     - 0.1
     - 81.65
     -
     - 3.97
     - 3.259
   * - ff_hot
     - 0.5
     - 22.99
     - 22.861
     - 2.68
     - 0.218
   * - ff_hot
     - 1.0
     - 14.41
     -
     - -0.12
     - 3.645

Open items
----------

Every row of ``signoff/pending`` is open, as the file gives it.

.. list-table::
   :header-rows: 1
   :widths: 30 60 10

   * - Key
     - Reason
     - Status
   * - ``rbltimer_sky130:*``
     - any item of the replica timer may stand here while it is built; each row names its item
     - open
   * - ``dldo_sg13g2:*``
     - any item of the SG13G2 regulator may stand here while it is built; each row names its item
     - open
   * - ``hakdropsizer:fault:half_mim_fingers``
     - planted and missed: with 27 of 55 units the ripple at 0.5 mA was 16.3 (tt), 32.5 (ss -40 C), 13.3 (ss 125 C), 18.8 (ff -40 C) and 16.7 mV (ff 125 C) on the schematic (signoff run --only faults, 2026-12-23) and 31.0 (tt), 31.0 (ss -40 C), 12.7 (ss 125 C), 18.0 (ff -40 C) and 30.9 mV (ff 125 C) on our extraction of the patched layout (the fault's build, then signoff sim of the ripple row at each corner with the layout named, 2026-12-24), all under the 40 mV limit; the predictor at 49.1 pF gives 13.2 to 25.9 mV with the nominal map and at most 34.5 mV at +-1% of it, so it expected the miss; its entry runs at a release only, because its five regulation runs do not fit the CI hour
     - open
   * - ``hakdropsizer:stretch:undershoot``
     - missed: 1450 mV on our extraction (1449.7 mV, .ci/run of 2525cc8) after the step from 0.1 to 1 mA at tt, against 100 mV, and 1429 to 1453 mV at the other four corners (stretch run of 2026-12-24)
     - open
   * - ``hakdropsizer:stretch:line_regulation``
     - missed: 33.1 mV/V on our extraction (33.08 mV/V, .ci/run of 2525cc8) for the 0.1 V VIN step at tt and 0.5 mA, against 5 mV/V, and 5.16 to 58.6 mV/V at the other four corners (stretch run of 2026-12-24)
     - open
   * - ``hakdropsizer:part:extraction_second_opinion``
     - signoff's full "rc" of the whole dldo has not been compared with our extraction at the three points of design review T5; its first run stopped with "timestep too small" inside a row's clock gate after 3.5 periods, before the benches took 1 Tohm shunts at every node, and no trace shows its netlist at fault
     - open
   * - ``hakdropsizer:part:loop_predictor``
     - the predictor runs in the regulation bench's post step on the run's own map, capacitance, update delay, noise, trip point, kickback and start state (ripple_prediction), the thesis's loop is its second mode and the table gives the design figure; open: the comparator carved out of our extraction trips at +1.08 to +1.69 mV against +0.10 mV for signoff's extraction of the cell at tt, at least partly from our extraction's lumping of its coupling capacitance to vss (design review U6), the rest not traced; and the design figure at 0.5 mA falls 0.89 mV short of the bench at ff 125 C on the schematic (22.99 against 23.88 mV), about the kickback that the table's loop leaves out
     - open
   * - ``hakdropsizer:part:crossings``
     - the crossings ran outside CI on our extraction (the Regulator notes, "Corner crossings", 2026-12-24); open: at VIN and vccd 1.71 V, 5% below the 1.8 V that the specification names, the 64 units carry 0.904 mA at ss 125 C and 1.009 mA at ff 125 C with VOUT at 1.47 V, so at 1 mA the code stays at the top and VOUT settles at 1.4376 V (ss 125 C, mean error -61.9 mV) and 1.4718 V (ff 125 C, mean error -27.7 mV); the unit is sized at 1.8 V (design review U8)
     - open
   * - ``hakdropsizer:part:replica_count``
     - the tool does not choose the number of replica cells yet; the choice is to include fixed-seed mismatch of the accessed and replica cells
     - open
   * - ``hakdropsizer:ci:hour``
     - CI has not ended within 60 minutes on 8 cores with every configuration and fault, because SG13G2 and the replica timer are not built; the sky130 configuration alone, dldo on its layout, took 3,056 s of wall time and 20,783 s of CPU (4,833 reference runs of 4.30 s) in .ci/run of 2525cc8, its best so far
     - open
   * - ``hakdropsizer:next:dldo_sg13g2_layout``
     - the SG13G2 regulator is not laid out yet
     - open
   * - ``hakdropsizer:next:rbltimer_layout``
     - the replica timer is not laid out yet
     - open
   * - ``hakdropsizer:next:coarse_fine_carry``
     - the coarse-fine carry scheme is not built yet
     - open
   * - ``hakdropsizer:next:freeze_mode``
     - freeze mode against the limit cycle is not built yet
     - open
   * - ``hakdropsizer:next:carry_reset_to_3``
     - the carry-in that resets to 3 is not built yet
     - open
