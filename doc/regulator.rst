The regulator
=============

The whole regulator ``dldo`` is written by ``hakdropsizer views`` as an
xschem schematic with its symbol, and netlisted by xschem into
``build/dldo_sky130/dldo.spice``, which carries the subcircuits of the
comparator and the controller after its own. Until it is laid out,
``signoff`` judges every regulation row on this schematic.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Connects to
   * - vin
     - supply
     - sources and n-wells of the 64 unit switches
   * - vccd
     - supply
     - comparator and controller
   * - vss
     - ground
     - comparator, controller and the MIM bottom plates
   * - vref
     - in
     - comparator input ``inp``
   * - vout
     - out
     - comparator input ``inn``, switch drains, MIM top plates
   * - clk
     - in
     - comparator clock
   * - rst_n
     - in
     - ``SET_B`` of every register flip-flop

Controller
----------

``dldo_controller`` is 64 slices of ``sky130_fd_sc_hd`` cells in four rows
of sixteen, each slice a ``mux2_1`` feeding a ``dfstp_1``. The comparator's
outputs ``outp`` and ``outn`` are low while the clock is low, and one of them
rises after the decision. ``outp`` (VREF above VOUT) sets a latch of two
``nor2_1`` cells and ``outn`` resets it, so the latch holds the direction
through the precharge phase. The OR of the two outputs (``or2_1``) is the
ready signal. It passes three ``clkdlybuf4s50_1`` stages and then one
``clkbuf_4`` per row to the flip-flop clocks, while the direction reaches
each row's muxes through one ``buf_4``. The delay chain is there so that
the direction settles at every mux before any flop is clocked. The delay
cell is a key of the kit table and the stage count a key of the target
(``delay_stages``). With two ``dlygate4sd3_1`` stages the register-timing
bench found the first clock 46 ps ahead of the last data change at ss
-40 C, and 32 bits took the wrong value, so a third stage was added. That
cell was then replaced, because one of its devices fails the kit's model
check at ss (next section).

A stored 1 turns its switch off. On up (direction high) every mux passes
its lower neighbour, so bit 0 takes the constant below it, the on level,
and the run of on-bits from bit 0 grows by one. On down every mux passes its
upper neighbour and bit 63 takes the off level. When every bit is on, up
passes on-levels only and the code stays; when every bit is off, down does
the same with off-levels, so the register saturates at both ends. The flop
cell, the pin that drives the gates and the stored level that turns a switch
off come from the kit table (``stdcells`` in ``kits/sky130.tcl``), and the
two constants follow from that level. A kit whose flip-flop has only a reset
and drives the gates from ``Q_N`` gets the constants swapped
(``tests/regulator.test`` controller-opposite-polarity).

Device models and the delay chain
---------------------------------

Our decks and ``signoff`` read the kit's combined library
(``libs.tech/combined/sky130.lib.spice``), and every ngspice start sets
``ng_nomodcheck``, which saves minutes a start of a whole-block deck but
also turns off BSIM4's parameter check. ``signoff``'s own start-up file sets
it too, so a model that fails that check in a signed-off run can only be
seen by our model check.

The register-timing bench in the CI run of 325508d found the delay chain
slowest at tt (1.34 ns from ready to the first clock) and fastest at ss
-40 C (0.95 ns). The review of the regulator's schematic traced this in the
run folders of ``signoff sim`` at ss -40 C (commit 020403c): each
``dlygate4sd3_1`` stage took 0.22 ns, where the kit's Liberty gives 0.50 ns
at tt and 0.66 ns at ss -40 C and 1.76 V. The cause is one device of that
cell, the ``pfet_01v8_hvt`` of W 0.42 um and L 0.5 um. At full gate drive
the combined library gives it 18.9 uA at tt 27 C but 82.3 uA at ss -40 C
and 70.4 uA at ss 125 C, while the kit's separate corner files
(``libs.tech/ngspice/sky130.lib.spice``) give 15.0 and 14.1 uA at ss; the
model check below gives the same five figures. With the parameter check
on, ngspice refuses the device in the combined ss section ("Dsub =
-0.0586198 is negative", "Pclm = -0.145303 is not positive"). Every figure
at ss that passed through that cell, the setup margin of 0.21 ns at ss
-40 C among them, rested on a chain about three times too fast.

The model check (``hakdropsizer models``, run by ``make``) now collects
every distinct device and size of the netlists that we and ``signoff``
simulate: the comparator and its benches, the controller with the kit
cells read from the kit's cell netlist, ``dldo`` and the whole-block
benches. It runs one operating point of all of them at tt, ss and ff and
-40, 27 and 125 C without ``ng_nomodcheck``, from the combined library's
sections as our decks include them and from the separate corner files.
When BSIM4's check stops on a device, the device is noted, taken out and
the point runs again; the devices that failed then run once more with the
check off, so that the table shows what a deck with ``ng_nomodcheck``
computes for them. Any model error fails the build. The table gives each
size's on-current at ``|VGS| = |VDS| = 1.8 V`` in both libraries, and a
size is marked when its current is higher at ss or lower at ff than at tt
at one temperature, or more than 25% from the separate files at any point.
A mark is a finding to look at, not a failure. The whole check took 4.7 s
on 8 cores and 20 s of CPU, about five reference runs of 3.85 s (working
tree of 020403c with this change).

The delay cells and buffers that we considered all pass at every point:
``dlygate4sd1_1``, ``dlygate4sd2_1``, ``dlymetal6s2s_1``, ``dlymetal6s4s_1``,
``dlymetal6s6s_1``, ``clkdlybuf4s15_1``, ``clkdlybuf4s18_1``,
``clkdlybuf4s25_1``, ``clkdlybuf4s50_1``, ``clkdlybuf4s15_2``,
``clkdlybuf4s25_2``, ``clkdlybuf4s50_2``, ``buf_1``, ``buf_2``,
``clkbuf_1``, ``clkbuf_2``, ``dlclkp_1`` and ``dlclkp_4``
(``hakdropsizer models --cells``). Only ``dlygate4sd3_1`` fails. The chain
is now three ``clkdlybuf4s50_1``, whose long devices (``nfet_01v8`` 0.65 by
0.5 um, ``pfet_01v8_hvt`` 0.82 by 0.5 um) pass and are not marked, and whose
Liberty delay (0.43 ns at tt, 0.57 ns at ss -40 C for the first table
entry) is closest to the old cell's. The other candidates give 0.07 to
0.21 ns at tt, so a chain of them would need more stages for the same
margin.

The check marks four sizes on the design today:

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Size
     - In
     - Mark
   * - ``pfet_01v8_hvt`` W 1.0 L 0.15
     - ``nor2_1``, ``or2_1``, ``clkdlybuf4s50_1``, ``clkbuf_4``,
       ``buf_4``, ``mux2_1``, ``dfstp_1``
     - 138.8 uA at ff 125 C against 149.2 uA at tt 125 C; 27% and 36%
       below the separate files at ff 27 and 125 C
   * - ``pfet_01v8_hvt`` W 0.84 L 0.15
     - ``dfstp_1``
     - 29% below the separate files at ff 125 C
   * - ``pfet_01v8`` W 1.0 L 0.15
     - comparator output inverters
     - 30% and 27% below the separate files at ff -40 and 27 C
   * - ``pfet_01v8`` W 2.0 L 0.15
     - comparator precharge of the integration nodes
     - 27% above the separate files at ss -40 C, 26% below at ff -40 C

The first two lie in the register's clock and data paths, so the
register-timing bench ran at ff 125 C with each library
(``hakdropsizer compare-models register_timing ff_hot``, working tree of
020403c with this change, our own headers with the passives at nominal;
105 s of CPU for the four runs, 27 reference runs).
At ss -40 C, the binding corner of the old chain, it ran the same way,
though no size is marked there.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (ns)
     - ff 125 C, combined
     - ff 125 C, separate
     - ss -40 C, combined
     - ss -40 C, separate
   * - direction to data
     - 0.332
     - 0.263
     - 0.562
     - 0.640
   * - ready to clock
     - 1.178
     - 1.018
     - 1.548
     - 1.764
   * - setup margin
     - 0.711
     - 0.649
     - 0.779
     - 0.885

With the separate files both paths are faster at ff 125 C and the margin
shrinks by 62 ps; at ss -40 C both are slower and it grows by 105 ps. No bit
was wrong in any of the four runs. The comparator's two marked sizes were
not run with the separate files; the noise and offset benches would be the
ones affected. The unit switch (``pfet_01v8`` W 1.3 L 0.8) is not marked:
its current lies within 14% of the separate files at every point.

Switch array and capacitor
--------------------------

The 64 unit switches are separate ``pfet_01v8`` instances of the size that
the unit switch sizing chose (W 1.30 um, L 0.80 um), gate ``gate<k>`` on
flop ``k``, source and n-well on ``vin``, drain on ``vout``.

The capacitor is an array of equal square ``cap_mim_m3_1`` units, top plate
on ``vout`` and bottom plate on ``vss``. The tool reads the area and
perimeter coefficients from the kit's Magic device generator (2.00 fF/um2 and
0.19 fF/um) with its largest side, 30 um. A 30 um unit holds 1822.8 fF, so
100 pF needs 55 units. The side is then trimmed to the smallest on the
0.01 um grid at which 55 units still hold 100 pF: 29.97 um, 100.05 pF by the
coefficients. The kit's SPICE model, whose edge term is 0.15 fF/um rather
than 0.19, gives 99.79 pF for the same units at nominal, so the simulations
run 0.2% below the target. The count is one value of ``capacitor::size``,
which the schematic takes and the layout generator is to take.

Regulation bench
----------------

A whole-regulator transient costs seconds of CPU per clock period, so the
bench never climbs from reset. Each run starts in the state that the loop
predictor saved for its corner and load (the worst entry's state at the
start of its settle), with ``.ic`` on VOUT, on the 64 gate nets and on the
storage nodes inside every flip-flop. Without the storage nodes every flop
came out of the operating point at 0 (every switch on) whatever its output
was held at, because the output is two inverters away from the latch. The
tool finds those nodes in the kit's cell netlist, following the static
inverters back from ``Q``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Load
     - Run
   * - 0.1 mA
     - 4 periods of settling and the 32-period window; at tt the load then
       steps to 1 mA with a 100 ns edge a quarter period after the window,
       and the run goes on for 61 periods
   * - 0.5 mA
     - settling and the window; at tt VIN then steps from 1.8 to 1.9 V
       with a 100 ns edge, followed by 8 more periods of settling and a
       second window of 16 periods
   * - 1 mA
     - settling and the window

The locked limits judge the stretch rows (undershoot, settling and line
regulation) at tt alone, so the steps are appended only there
(``--stretch``, tt by default). They cost 61 and 24 periods, which was 44%
of the regulation runs' periods while they ran at every corner. The
crossing run of the stretch rows at every corner is
``signoff sim signoff/dldo_sky130.toml regulation --schematic --corner C
-D stretch=all`` for each corner C. Its latest figures are under "Results
on the schematic".

Every run writes the register's code at the start of each period to
``codes.txt`` (four words of 16 units, a unit's bit set where its gate lies
below half the supply) and prints the unit counts. ``hakdropsizer
compare-codes`` compares two runs bit by bit, period by period, which is
how a solver setting is judged (the Run times notes). The test
codes-sense in ``tests/regulation.test`` reads the codes of a short run.
They form a thermometer from the start state. In each of the five periods
in which VOUT lay more than 1 mV from VREF at the comparator's edge, the
code moved one unit, up below VREF and down above it.

The clock rises half a period into each period and falls in the last
100 ps of it. It is a repeated PWL source, not a PULSE. With a PULSE clock,
the regulation run at ss -40 C and 1 mA in the CI run of the branch's
commit b7a9a31 stepped from the start of the third rising edge 3.9 ns on in
one time step. The comparator, the ready path and every flip-flop moved
within that step, the switches that were on turned off together (bits 0
and 46 among them, both probed) and VOUT fell to 39 mV. The
same deck with a PWL clock, or with a 2 ns longest step, kept every edge
and regulated. Every whole-block bench now fails a run in which any rising
clock edge has no time point within 200 ps of its start
(``clock_edges_resolved``, tested in ``tests/regulation.test``). VREF carries one
``trrandom`` sample per period, changing a quarter period before each
rising edge, at the comparator's estimated noise (0.27 mV rms, from the
comparator sizing). The load is ``v(level)`` amperes above 0.2 V and falls
linearly to nothing at 0 V.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Loads
     - Definition
   * - vout_error_mv
     - all
     - time average of VOUT over the window, less VREF
   * - ripple_mv
     - 0.5 mA
     - highest less lowest VOUT over the window
   * - vout_min_v
     - 1 mA
     - lowest VOUT over the window
   * - iq_ua
     - all
     - time average of the current drawn from ``vccd`` over the window
   * - offset_trough_mv
     - 1 mA
     - VREF less the lowest VOUT, plus three times the comparator's offset
       sigma as budgeted (2.67 mV, the target that the offset rows hold)
   * - undershoot_mv
     - 0.1 mA
     - VREF less the lowest VOUT after the load step
   * - settling_us
     - 0.1 mA
     - from the load step to the last time VOUT lies outside the band of
       its last 10 periods; the band begins 5.075 us after the step, so an
       output still moving then gives at least 5.075 us and fails the 5 us
       row
   * - line_regulation_mv_per_v
     - 0.5 mA
     - the magnitude of the second window's mean less the first window's,
       over the 0.1 V step (signed until 0f806f2, when ``signoff`` noted
       that -57 mV/V met the 5 mV/V row by its sign alone)

The figures come from ngspice's ``meas`` in the run. ``tests/regulation.test``
reads the same run's waveform a second time in Tcl and compares the mean,
the extremes and the current.

The hand figure for iq is C V f over the nets that ``vccd`` charges once in
every period, each net's capacitance taken from a small-signal run of the
cells alone: both integration nodes, one latch node, one output and the
tail of the comparator, the ready path with the nets inside its cells, the
clock nodes inside all 64 flip-flops, and the direction nets as if the
decision changed in every period. At tt this comes to 0.89 pF and 15.9 uA.

Dropout bench
-------------

Every switch starts on (``.ic`` as in the regulation bench) and VREF stands
0.1 V above VIN, so every decision is up and the register stays at the top
while the clock runs. The load sits at half the sizing table's maximum load
for two periods and then ramps to one and a half times it over ten periods.
``iload_max_ma`` is the current drawn from VIN at the moment VOUT falls
through 1.47 V. The switches follow the ramp, so this is the DC load at
that VOUT. The load itself at that moment is higher by the capacitor's
discharge current, by 3.2% at tt (``ramp_load_ma``), and a slower ramp only
shrinks that share. A gate that rises above half of ``vccd`` during the run
means the code left the top, and the run fails.

The bench's second opinion is the sizing table's maximum load at the same
corner: 64 units at the unit's current at 1.47 V, read from the switch
sizing's I-V table. ``prediction_error_pct`` is their difference in percent
of the bench's figure.

We tried a DC sweep first (100 steps over the same range, the register
held by ``.nodeset``). At tt it gave 1.4330 mA against the ramp's 1.4300 mA,
but took 874 s of CPU against 88 s, most of it in source stepping for the
operating point (``signoff sim``, schematic, 2026-12-22). Hand decks of
the previous session showed the same: ramps of 20 and 80 periods put the
load at the crossing 1.0% and 0.13% above the DC figure, while VIN's current
at the crossing equalled it in both.

Start-up bench
--------------

The supplies are up, the capacitor is empty and the register wakes in a
mixed code (every other switch on, from bit 0), set by ``.ic``, with
``rst_n`` low for two periods. The load is 1 mA at tt and VREF carries the
same noise as in the regulation bench. Every flip-flop must be preset
within the first period, so ``gates_off`` counts the gates whose lowest
level from the end of the first period to the release stays above 0.9 of
``vccd``. ``vout_min_v`` is the lowest VOUT over the whole run.

After the release the code climbs one step a period. The bench reads the
code at the start of every period, about half a period after the
register's update, as the sum of the gates' distances from the off level,
and the climb ends at the first reading that is not above the one before. Four periods later the 32-period window begins, over which
``vout_error_mv`` is the mean of VOUT less VREF. The run's length is the
predictor's climb from reset at the same corner and load, times 1.25, plus
four periods, plus the settle and the window (102 periods at tt and 1 mA).
A code that still climbs at the end of the run, or a window that does not
fit, fails the run.

A register that ignores ``rst_n`` keeps the mixed code and fails
``startup_gates_off``; the fault ``set_b_tied_high`` plants exactly that in
a copy (every ``SET_B`` on the constant high net). A regulator that never
starts leaves the code flat and VOUT near 0 V, which fails
``startup_vout_error``.

Register-timing bench
---------------------

VOUT is held by a source 10 mV from VREF, so the first decision of the run
changes the direction: from up to down in one run and from down to up in
another, both from the same code with two switches on and two off in turn.
In that code the two neighbours of every bit differ, so the data of every
flip-flop but the two at the ends change with the direction (62 of 64). The
bench measures, for each run, the direction latch's change, the ready edge,
the first rising clock of the four rows and the last data change at a
flip-flop input, and 45 ns after the edge the level of every gate.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - direction_to_data_ns
     - from the latch's change to the last data change, the longer of the
       two runs
   * - ready_to_clock_ns
     - from the ready edge to the first register clock, the shorter
   * - setup_margin_ns
     - first register clock less the last data change, the smaller
   * - bits_wrong
     - gates that did not take the value of their data, both runs
   * - data_unchanged
     - data that should have changed and never crossed half of ``vccd``

The data are written out and their crossings found in Tcl. When the
register is clocked too early its outputs change the muxes' inputs and some
data never change, where a failed ``meas`` would void the run and print no
margin. ``tests/register_timing.test`` applies a patch that clocks the rows
from ``ready`` itself to a copy of the tool. At ff 125 C that copy gives a
setup margin of -0.29 ns, with 124 bits wrong and 31 data unchanged.

The hand figure for both paths is the sum of the kit's Liberty delays,
each stage's load the input capacitance of what it drives and its slew the
next stage's input. For the clock this is the three delay stages and a
``clkbuf_4`` with 16 flip-flop clocks, for the data a ``buf_4`` with 16 mux
selects and the slower edge of a ``mux2_1`` select arc.
``tests/register_timing.test`` compares the bench with these sums at tt
(``sky130_fd_sc_hd__tt_025C_1v80``, timing-liberty-hand) and at ss -40 C
(``ss_n40C_1v76``, timing-liberty-hand-ss-cold), each within a factor of
1.5. In the working tree of 020403c with the new chain:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Ready to clock, bench (ns)
     - Liberty (ns)
     - Direction to data, bench (ns)
     - Liberty (ns)
   * - tt
     - 1.322
     - 1.624
     - 0.417
     - 0.537
   * - ss -40 C
     - 1.548
     - 2.155
     - 0.562
     - 0.900

At tt the bench gives about four fifths of each sum. At ss -40 C the clock
path is 0.72 of its sum, but the data path only 0.62, past the factor of
1.5, so timing-liberty-hand-ss-cold stands in ``tests/misses``. Run at the
Liberty's own 1.76 V (our header, same deck), the bench gives 0.606 ns of
data path and 1.682 ns of clock path with the combined library, and 0.676
and 1.887 ns with the separate corner files, that is 0.67 and 0.75 of the
data path's sum. The lower supply thus moves the ratio from 0.62 to 0.67
and the separate files to 0.75. The rest may be the wiring capacitance that
the Liberty tables include and the kit's cell netlists lack, which we have
not checked. Before the change the old chain gave 1.336 ns at tt against
1.824 ns from Liberty, and its ss -40 C figure (0.95 ns) was the model
defect above.

Results on the schematic
------------------------

``signoff run`` on 2026-12-22 in the working tree of 020403c with the
``clkdlybuf4s50_1`` chain, the same product as the commit that carries
these notes, on an 8-core machine (35.5 minutes, 10,660 s of CPU, or 2,770
reference runs of the 3.85 s that the same machine gave when quiet).
The start states are the predictor's.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 14 14 14 16

   * - Corner
     - Load
     - Start code, VOUT
     - Mean error (mV)
     - Ripple (mV)
     - Lowest VOUT (V)
     - iq (uA)
   * - tt
     - 0.1 mA
     - 6, 1.5217
     - 0.09
     -
     -
     - 16.0
   * - tt
     - 0.5 mA
     - 24, 1.5048
     - -0.80
     - 22.5
     -
     - 15.8
   * - tt
     - 1 mA
     - 48, 1.5077
     - 1.33
     -
     - 1.4911
     - 16.5
   * - ss -40 C
     - 0.1 mA
     - 4, 1.5042
     - 0.08
     -
     -
     - 15.0
   * - ss -40 C
     - 0.5 mA
     - 24, 1.5035
     - -2.37
     - 21.0
     -
     - 15.0
   * - ss -40 C
     - 1 mA
     - 46, 1.4909
     - 2.13
     -
     - 1.4982
     - 16.4
   * - ss 125 C
     - 0.1 mA
     - 4, 1.4933
     - 4.00
     -
     -
     - 15.7
   * - ss 125 C
     - 0.5 mA
     - 26, 1.4941
     - -2.50
     - 19.8
     -
     - 16.3
   * - ss 125 C
     - 1 mA
     - 54, 1.5045
     - 0.85
     -
     - 1.4974
     - 17.9
   * - ff -40 C
     - 0.1 mA
     - 4, 1.4775
     - 2.68
     -
     -
     - 15.5
   * - ff -40 C
     - 0.5 mA
     - 20, 1.4914
     - 3.89
     - 30.3
     -
     - 17.0
   * - ff -40 C
     - 1 mA
     - 42, 1.5057
     - 0.29
     -
     - 1.4953
     - 17.2
   * - ff 125 C
     - 0.1 mA
     - 6, 1.5220
     - 0.61
     -
     -
     - 18.5
   * - ff 125 C
     - 0.5 mA
     - 24, 1.5052
     - -0.08
     - 23.9
     -
     - 18.1
   * - ff 125 C
     - 1 mA
     - 46, 1.4934
     - 0.04
     -
     - 1.4918
     - 18.8

Every row is met. Against the CI run of 325508d, with the
``dlygate4sd3_1`` chain, the mean errors moved by less than 0.02 mV and the
ripples by 0.1 mV or less, except at ss -40 C and 1 mA, where the mean error went
from 1.57 to 2.13 mV and the lowest VOUT from 1.4894 to 1.4982 V. iq fell
by 3.4 to 3.6 uA at ss 125 C and moved by less than 0.4 uA elsewhere. The
old cell drew 1.28 uA from its supply at rest at ss 125 C, 0.46 uA at
27 C and 0.13 uA at -40 C, in an operating point with the combined
library and ``ng_nomodcheck``, against 19 pA for ``clkdlybuf4s50_1``, and
three stages of it account for that fall.

With two delay cells and a PULSE clock (CI run of 3e3f4fe) ss -40 C at
0.1 mA read -21.1 mV and missed the 20 mV row; it now reads +0.08 mV, and
we have not separated which change, or another limit cycle, moved it.

The stretch figures below come from the CI run of 7594e1d (clean clone,
2026-12-22), the last that appended the steps at every corner. Its
regulator and benches are the same as today's, so it serves as the
crossing run of the stretch rows. Since 597a1f0 the steps run at tt alone.
The CI run of 0f806f2, with the steps at tt alone, gave every row the same
figure as that run, to the digits that ``signoff`` records. The exception is
iq at 0.1 mA at the four other corners, which rose by 0.004 to 0.006 uA.
Those runs now end at the window's end, and we did not trace the
difference further.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Undershoot (mV)
     - Settling (us)
     - Change of the mean over the VIN step (mV/V)
   * - tt
     - 1448.9
     - 4.73
     - -56.99
   * - ss -40 C
     - 1453.7
     - 4.63
     - 23.28
   * - ss 125 C
     - 1447.7
     - 5.03 (a lower bound: VOUT was still outside its band one period
       before the band began)
     - 29.03
   * - ff -40 C
     - 1447.5
     - 4.93
     - -53.05
   * - ff 125 C
     - 1441.2
     - 4.33
     - -9.59

The line regulation row takes the magnitude of the last column, 9.6 to
57.0 mV/V. The load step from 0.1 to 1 mA pulls VOUT down by 1.44 to
1.45 V at every corner, against the stretch row's 100 mV. The register climbs one unit per
period and needs about 40 periods to carry 1 mA. The line regulation over
the VIN step reads -57 to +29 mV/V against 5 mV/V. Over 16 periods, the
mean of a limit cycle moves by more than the 0.5 mV that the row allows for
0.1 V, so the figure mostly shows which cycle the loop took after the step.
These are the figures that the coarse-fine carry of the next release is
meant to improve.

The dropout bench in the same run gave the same figures as in the CI run
of 325508d, since its code stays at the top:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Maximum load (mA)
     - Sizing table (mA)
     - Difference (%)
     - Load at the crossing (mA)
   * - tt
     - 1.430
     - 1.464
     - 2.37
     - 1.476
   * - ss -40 C
     - 1.417
     - 1.451
     - 2.40
     - 1.472
   * - ss 125 C
     - 1.270
     - 1.296
     - 2.05
     - 1.318
   * - ff -40 C
     - 1.612
     - 1.656
     - 2.72
     - 1.654
   * - ff 125 C
     - 1.439
     - 1.473
     - 2.32
     - 1.479

The register-timing bench in the same run, worst of both directions:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Direction to data (ns)
     - Ready to clock (ns)
     - Setup margin (ns)
     - Bits wrong
   * - tt
     - 0.417
     - 1.322
     - 0.744
     - 0
   * - ss -40 C
     - 0.562
     - 1.548
     - 0.779
     - 0
   * - ss 125 C
     - 0.506
     - 1.587
     - 0.875
     - 0
   * - ff -40 C
     - 0.347
     - 1.143
     - 0.640
     - 0
   * - ff 125 C
     - 0.332
     - 1.178
     - 0.711
     - 0

The delay chain is now slowest at the ss corners and fastest at ff, and the
setup margin is smallest at ff -40 C. The start-up bench at tt and 1 mA
held all 64 gates off while ``rst_n`` was low, kept VOUT above -0.06 mV and
climbed for 49 periods (the predictor gave 48), after which the window's
mean error was -0.20 mV, as before.
