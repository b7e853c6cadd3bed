The regulator
=============

The whole regulator ``dldo`` is written by ``hakdropsizer views`` as an
xschem schematic with its symbol, and netlisted by xschem into
``build/dldo_sky130/dldo.spice``, which carries the subcircuits of the
comparator, the controller and the switch row after its own. ``signoff``
judges every row of the regulator on our extraction of its layout (the
Layout notes), and this schematic is what that extraction must match in
LVS.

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
     - comparator input ``inp``: the reference that VOUT follows, from a
       low-impedance source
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
clock gate ``dlclkp_4`` per row to the flip-flop clocks, while the direction
reaches each row's muxes through a ``dlxtp_1`` latch and one ``buf_4``. The
delay chain is there so that the direction settles at every mux before any
flop is clocked. The delay
cell is a key of the kit table and the stage count a key of the target
(``delay_stages``). With two ``dlygate4sd3_1`` stages the register-timing
bench found the first clock 46 ps ahead of the last data change at ss
-40 C, and 32 bits took the wrong value, so a third stage was added. That
cell was then replaced, because one of its devices fails the kit's model
check at ss (next section).

Only the rows that a step can change are clocked and steered. In a
thermometer code a step up turns on the first off bit (bit ``code``) and a
step down turns off the last on bit (bit ``code - 1``), so a row needs its
clock only when one of those two bits is its own. Each row computes its
enable from four bits: the bit below the row, its lowest and top bits, and
the bit above (on below bit 0 and off above bit 63, the tie cell's levels)::

    enable = (below on and top off) or (lowest on and above off)

The first term is true when a step up would change a bit of the row, the
second when a step down would. Each term is one ``and2b_1`` and the two
meet in an ``or2_1``. The enable feeds the row's clock gate and the
``GATE`` of its direction latch. A quiet row gets no clock edge, and its
mux selects hold the last direction that the row saw, so neither its 16
flip-flops' clocks nor its 16 selects toggle. With the code's edge inside
a row one row is enabled, and with the edge on a row boundary both rows
that meet there are enabled:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Code (units on)
     - Row 0
     - Row 1
     - Row 2
     - Row 3
   * - 0
     - on
     -
     -
     -
   * - 1 to 15
     - on
     -
     -
     -
   * - 16
     - on
     - on
     -
     -
   * - 17 to 31
     -
     - on
     -
     -
   * - 32
     -
     - on
     - on
     -
   * - 33 to 47
     -
     -
     - on
     -
   * - 48
     -
     -
     - on
     - on
   * - 49 to 64
     -
     -
     -
     - on

So at most two rows clock in a period. The enables change only after a
register edge, when the new code has settled, and they are held by the
clock gate's latch while the delayed ready is high. A row's enable is
therefore settled a whole period before its next clock edge, and its
direction latch is transparent from then on, so the select path keeps the
timing that it had before the gates. ``tests/controller.test`` runs the
generated enable cells at tt for every code from 0 to 64 and compares them
with the rows of the two bits that a step would change (enable-netlist).
A bit that flips inside a quiet row, away from that row's ends, stays
flipped until the code's edge reaches the row or ``rst_n`` falls. A bit
flipped at a row's lowest or top bit can enable that row, which then steps
with its neighbours again.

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
ones affected. The unit switch is not marked: at W 1.3 L 0.8 its current
lay within 14% of the separate files at every point, and at W 1.62 L 1.0,
the size since the measured wiring, within 17% (16% at ss -40 C, in the
model check of the build of 2026-12-23).

Switch array and capacitor
--------------------------

The 64 unit switches are separate ``pfet_01v8`` instances of the size that
the unit switch sizing chose (W 1.62 um, L 1.00 um, with the switch row's
measured wiring), gate ``gate<k>`` on flop ``k``, source and n-well on
``vin``, drain on ``vout``. They form the subcircuit ``dldo_switches``, the
switch row, which is laid out as a cell of its own (Controller, switch
row and capacitor layout notes).

The capacitor is an array of equal square ``cap_mim_m3_1`` units, top plate
on ``vout`` and bottom plate on ``vss``. The tool reads the area and
perimeter coefficients from the kit's Magic device generator (2.00 fF/um2 and
0.19 fF/um) with its largest side, 30 um. A 30 um unit holds 1822.8 fF, so
100 pF needs 55 units. The side is then trimmed to the smallest on the
0.01 um grid at which 55 units still hold 100 pF: 29.97 um, 100.05 pF by the
coefficients. The kit's SPICE model, whose edge term is 0.15 fF/um rather
than 0.19, gives 99.79 pF for the same units at nominal, so the simulations
run 0.2% below the target. The count is one value of ``capacitor::size``,
which the schematic's subcircuit ``dldo_capacitor`` and its layout both
take (Controller, switch row and capacitor layout notes).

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
   * - error_budget_mv
     - all
     - the magnitude of vout_error_mv plus three times the budgeted offset
       sigma (2.67 mV); our row error_offset_budget holds it to 20 mV at
       every corner and load, the share of the VOUT error row that the
       comparator's offset may take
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

The comparator's share of the regulator's rows is held by two rows of our
own beside ``comparator_offset_budget`` (offset sigma at most 2.667 mV)
and ``offset_trough_budget``: ``comparator_noise_budget`` holds the
comparator's noise figure, on its extraction, at every corner to the sigma
that the regulation bench injects on VREF (at most 0.2745 mV, the
comparator sizing's estimate of 0.2746 mV, which the bench reads;
``tests/regulation.test`` noise-budget-limit checks that the two agree),
so that no corner's comparator is noisier than the loop that the bench
runs; and ``error_offset_budget`` holds error_budget_mv to 20 mV.

The hand figure for iq is C V f over the nets that ``vccd`` charges once in
every period, each net's capacitance taken from a small-signal run of the
cells alone. It counts both integration nodes, one latch node, one output
and the tail of the comparator, the ready path with the nets inside its
cells, and the clock input of every row's clock gate with the nodes that
follow it. For each clocked row it adds the rest of the gate, the row's
clock net and the clock nodes inside its 16 flip-flops, and the row's
direction path from its hold latch to its 16 mux selects, as if the
decision changed in every period. The number of clocked rows is the mean
over the run's periods, counted from its codes by the enable rule
(``clocked_rows``). In the short run of ``tests/regulation.test`` at tt and
0.7 mA (code 32 to 34, 1.2 rows clocked) this gives 0.49 pF and 8.8 uA,
against 9.2 uA in the run. Before the gates, with every row clocked and
steered, the same test in the CI run of 850a65e gave 0.91 pF and 16.5 uA
by hand against 16.6 uA in the run.

The predictor on the run's own inputs
-------------------------------------

After each regulation run the bench's command runs the loop predictor again
on what that run saw, and prints its figures beside the bench's. Every input
is measured, none is fitted to the bench's answer:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Input
     - How it is measured
   * - map
     - The same netlist at the same corner with the clock held low, the
       register set by ``.ic`` at the code that the run holds at its window's
       start, and VOUT on a source that steps from VREF - 100 mV to VREF +
       100 mV in 5 mV levels, each held 10 ns; the current into the source at
       the end of each level, divided by the code. A DC sweep of the same
       circuit gave the same current at 1.49 V to nine digits at tt, at
       more than ten times the CPU a point. ``map_against_table_pct`` compares
       the map at VREF with the unit table.
   * - capacitance
     - From the same run: the charge that the source gives VOUT at each
       step beyond the switches' own current, over the 5 mV step.
   * - update delay
     - From the run's code file: each rising clock edge to the middle of
       the two time points between which the code changed after it,
       averaged over the changes before the window's end.
   * - noise
     - The run's own VREF, written by the bench to ``reference.txt`` and
       read at each decision, less VREF's DC value.
   * - trip point
     - The comparator of the run's netlist (carved out of it where the
       netlist is flat, as our extraction is: every device and capacitor on
       a node of the instance ``xcomparator``) with the direction latch and the ready gate on its outputs as in the
       controller, its inputs on VREF and VOUT as in the regulator, and
       VOUT fed through 1 Mohm onto the measured capacitance, so that the
       kickback moves it as in the regulator; the offset bench's bisection,
       no mismatch.
   * - kickback
     - The same comparator under the regulator's clock with VOUT on a
       source 5 mV below and then 5 mV above VREF: the charge that it draws
       from VOUT from the rising clock edge to the start of the falling one,
       and the charge that it gives back from there to the next rising
       edge, each over the capacitance.
   * - start, load, window
     - The run's own start state, load, 4 periods of settling and 32-period
       window.

The loop runs on the bench's time line (``predictor::timeline``): the start
code holds until the first rising clock edge half a period in; at each edge
VOUT is compared with VREF plus the noise sample plus the trip point, VOUT
steps down by the kickback of that decision, the code moves one unit after
the update delay, and VOUT steps back up at the end of the period, where the
clock falls. Between events the capacitor integrates the code's current from
the map less the load, in Runge-Kutta steps. The command prints the
predicted code at every period start, the first period where it parts from
the run's (``codes_part_at``, -1 where none), the predicted ripple, mean
error and lowest VOUT over the same window, each input, and at 0.5 mA
``prediction_error_pct``, the magnitude of the predicted ripple less the
bench's over the bench's, which the ripple_prediction row holds to 25%. It
also prints the ripple of the table saved with the sizing at that corner and
load, on the unit table alone, and that table's error
(``table_ripple_mv``, ``table_error_pct``; design review S5).

What the model lacked, found period by period. The first form of the
predictor on the run's inputs (the map, delay, noise and start state, the
capacitance taken as the target's 100 pF, no trip point, no kickback) gave
the run's code at every one of the 37 period starts of ``signoff sim`` at
tt and 0.5 mA on the schematic (2026-12-24), but 21.86 mV of ripple against
the bench's 22.43 mV. VOUT at each decision agreed with the run's within
0.27 mV; the difference lay at the lows. In the short run of
``tests/regulation.test`` (tt, 0.7 mA) VOUT fell by 0.89 mV over the 3.7 ns
from each rising clock edge to the update, where the code's own net current
moves it by under 1 uV: the comparator's input pair draws charge from VOUT
as it evaluates. The kickback deck measures 79.6 fC (decision up) and
80.5 fC (down) drawn while it evaluates and 80.9 and 81.5 fC given back
while it precharges, 0.80 and 0.81 mV on 99 pF. The capacitance on VOUT
measures 98.98 pF at tt against 100.05 pF for the 55 MIM units by the kit
generator's coefficients. With VOUT on that capacitance instead of an ideal
source, the trip point moved from -0.004 mV to +0.191 mV: the kickback
during the decision biases it by about 0.7 of the noise sigma. Each addition
on the same run, with its effect:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Predictor (tt, 0.5 mA, schematic)
     - ripple (error)
     - mean error
     - lowest VOUT
   * - the bench
     - 22.432 mV
     - 1.899 mV
     - 1.49032 V
   * - map, delay, noise, start; 100 pF
     - 21.856 mV (2.57%)
     - 1.891 mV
     - 1.49085 V
   * - and the measured capacitance
     - 22.008 mV (1.89%)
     - 1.889 mV
     - 1.49077 V
   * - and the kickback
     - 22.527 mV (0.42%)
     - 1.898 mV
     - 1.49028 V
   * - and the trip point on the capacitance
     - 22.527 mV (0.42%)
     - 1.898 mV
     - 1.49028 V

Every row gave the run's code at every period start. The trip point of
+0.19 mV changed no decision of this run: no decision lay within it of VREF
plus its noise sample. In the short run the full predictor gives 9.084 mV
against 9.096 mV (0.13%) and the run's code at all six period starts.

At 0.5 mA at the five corners, with ``signoff sim signoff/dldo_sky130.toml
regulation --corner C --at iload=5e-4 -D stretch=none`` on the schematic
and the same with ``-D dldo_layout=build/dldo_sky130/dldo.gds -D
dldo_extracted=build/dldo_sky130/dldo_extracted.spice`` on our extraction
(2026-12-24, in the working tree of this change; tt on the schematic is the
run above, with its line step). Predicted against bench; "table" is the
ripple of the table saved with the sizing (the unit table's map, the worst
entry) and its error:

.. list-table::
   :header-rows: 1
   :widths: 14 22 16 16 16 16

   * - Corner
     - ripple, mV (error)
     - mean error, mV
     - lowest VOUT, V
     - codes part at
     - table, mV (error)
   * - schematic tt
     - 22.527 / 22.432 (0.42%)
     - 1.898 / 1.899
     - 1.49028 / 1.49032
     - none
     - 23.70 (5.7%)
   * - schematic ss -40 C
     - 20.956 / 20.833 (0.58%)
     - 2.272 / 2.278
     - 1.49146 / 1.49152
     - none
     - 24.39 (17.1%)
   * - schematic ss 125 C
     - 8.204 / 8.179 (0.30%)
     - -1.887 / -1.873
     - 1.49383 / 1.49383
     - none
     - 19.11 (133.6%)
   * - schematic ff -40 C
     - 12.190 / 12.175 (0.12%)
     - 3.276 / 3.275
     - 1.49693 / 1.49692
     - none
     - 10.45 (14.1%)
   * - schematic ff 125 C
     - 23.942 / 23.884 (0.24%)
     - 1.263 / 1.263
     - 1.48888 / 1.48889
     - none
     - 22.99 (3.8%)
   * - extraction tt
     - 21.634 / 21.390 (1.14%)
     - 0.771 / 0.758
     - 1.48955 / 1.48965
     - none
     - 23.70 (10.8%)
   * - extraction ss -40 C
     - 20.065 / 19.766 (1.51%)
     - 1.028 / 1.019
     - 1.49058 / 1.49072
     - none
     - 24.39 (23.4%)
   * - extraction ss 125 C
     - 19.202 / 19.006 (1.03%)
     - 2.385 / 2.370
     - 1.49319 / 1.49324
     - period 10
     - 19.11 (0.5%)
   * - extraction ff -40 C
     - 11.569 / 11.502 (0.58%)
     - 1.966 / 1.971
     - 1.49591 / 1.49593
     - none
     - 10.45 (9.1%)
   * - extraction ff 125 C
     - 23.048 / 22.866 (0.80%)
     - 0.229 / 0.217
     - 1.48827 / 1.48834
     - none
     - 22.99 (0.5%)

The extraction rows are those of the post step with the comparator carved
out of the run's netlist (8e5bbfa), rerun on the runs' own files with
their map runs kept; the first form, with the comparator's schematic for
the trip point and the kickback, gave the same codes but at ss 125 C, where
they parted at period 6 (below).

The measured inputs moved with the corner: the capacitance on VOUT was
87.5 (ff) to 111.1 pF (ss) on the schematic and 92.7 to 115.7 pF on our
extraction (the kit's MIM corners with the wiring's own), the update delay
3.2 to 4.6 ns on the schematic and 4.8 to 7.0 ns on our extraction, the map
1.0 to 1.5% above the unit table at VREF, and the kickback 0.65 to
0.94 mV. The trip point was +0.15 to +0.23 mV on the schematic and +1.08
to +1.69 mV on our extraction.

That last figure was found by the one parting. With the comparator's
schematic in place of the extraction's, at ss 125 C on our extraction, VOUT
lay 0.90 mV above VREF plus its noise sample at period 5 and the run's
comparator decided up, where the predictor, with a trip point of +0.17 mV,
decided down; the codes parted at period 6 and the predicted mean error
took the other sign (-2.00 mV against +2.37 mV). The bench prints the
bounds that the run's own decisions put on the trip point
(``run_trip_above_mv``, ``run_trip_below_mv``, and
``trip_within_run_bounds``): there +1.37 to +1.46 mV. The comparator
alone did not give that: +0.17 mV on its schematic, +0.01 mV on
``signoff``'s extraction of the cell (-0.20 mV under the regulator's own
clock). The comparator carved out of our extraction gives +1.41 mV, inside
the bounds, and with it the predicted mean error is +2.39 mV against the
bench's +2.37 mV. So our extraction's comparator carries +1.1 to +1.7 mV of
systematic offset that the cell's extraction with its coupling kept does
not (+0.10 mV at tt). Our extraction lumps coupling capacitance to
``vss`` (the Run times notes, "The extracted regulator"): the comparator's
inner nodes couple unequally to its tail (5.2 fF from intn, 4.0 fF from
intp in ``signoff``'s extraction), and lumping ``signoff``'s own extraction
of the cell the same way moves its trip point from +0.10 to +0.57 mV at tt.
The lumping is at least part of the cause; the rest is not traced (design
review U6). The remaining parting at ss 125 C, at period 10, is a decision
that the bench took 43 uV below its trip point, where the predicted VOUT
lay 44 uV above the bench's: within the model's error at a decision.

Every regulation run of CI runs the post step. In the CI run of 8e5bbfa
(the schematic; predicted / bench):

.. list-table::
   :header-rows: 1
   :widths: 16 10 24 22 20 8

   * - Corner
     - Load
     - ripple, mV
     - mean error, mV
     - lowest VOUT, V
     - codes part at
   * - tt
     - 0.1 mA
     - 93.83 / 93.06
     - -1.307 / -1.286
     - 1.45673 / 1.45711
     - none
   * - tt
     - 0.5 mA
     - 22.53 / 22.43 (0.42%)
     - 1.898 / 1.899
     - 1.49028 / 1.49032
     - none
   * - tt
     - 1 mA
     - 7.85 / 7.90
     - -2.114 / -2.109
     - 1.49372 / 1.49368
     - none
   * - ss -40 C
     - 0.1 mA
     - 86.95 / 86.26
     - 2.229 / 0.367
     - 1.46036 / 1.46000
     - 20
   * - ss -40 C
     - 0.5 mA
     - 20.96 / 20.83 (0.58%)
     - 2.272 / 2.278
     - 1.49146 / 1.49152
     - none
   * - ss -40 C
     - 1 mA
     - 7.61 / 7.64
     - -2.072 / -2.067
     - 1.49392 / 1.49390
     - none
   * - ss 125 C
     - 0.1 mA
     - 46.64 / 46.24
     - 0.547 / 0.590
     - 1.47853 / 1.47874
     - none
   * - ss 125 C
     - 0.5 mA
     - 8.20 / 8.18 (0.30%)
     - -1.887 / -1.873
     - 1.49383 / 1.49383
     - none
   * - ss 125 C
     - 1 mA
     - 6.44 / 6.48
     - 1.634 / 1.639
     - 1.49820 / 1.49816
     - none
   * - ff -40 C
     - 0.1 mA
     - 74.42 / 73.74
     - 3.822 / 3.832
     - 1.46881 / 1.46919
     - none
   * - ff -40 C
     - 0.5 mA
     - 12.19 / 12.18 (0.12%)
     - 3.276 / 3.275
     - 1.49693 / 1.49692
     - none
   * - ff -40 C
     - 1 mA
     - 9.46 / 9.52
     - -1.595 / -1.590
     - 1.49339 / 1.49334
     - none
   * - ff 125 C
     - 0.1 mA
     - 36.39 / 35.98
     - 4.015 / 3.980
     - 1.48551 / 1.48566
     - none
   * - ff 125 C
     - 0.5 mA
     - 23.94 / 23.88 (0.24%)
     - 1.263 / 1.263
     - 1.48888 / 1.48889
     - none
   * - ff 125 C
     - 1 mA
     - 8.09 / 8.13
     - -2.499 / -2.494
     - 1.49313 / 1.49310
     - none

Fourteen of the fifteen runs kept the run's code at every period start.
At ss -40 C and 0.1 mA the run's decisions put its trip point below
+0.095 mV while the trip deck gives +0.152 mV: the bench decided down at
period 19 with VOUT 0.095 mV above VREF plus its noise sample, where the
predictor decided up, and the mean error then parted (2.23 against
0.37 mV) while the ripple stayed within 0.8%. A difference of 57 uV in the
trip point is not traced; the deck's clock (8 ns, 50 ps edges, as the
comparator's own offset bench) and the regulator's (100 ns, 100 ps) moved
the trip point by 8 uV at ss 125 C.

The loop keeps the limit cycle it starts in. At tt and 0.5 mA on the
schematic the bench ran once from each of the predictor's three entries
(``-D entry=reset``, ``light`` and ``heavy``: from every switch off at 0 V,
from code 6 at 1.5149 V and from code 48 at 1.4969 V, each settling over
the predictor's 64 entry and 16 settling periods before the same 32-period
window, 1,530 to 1,570 s of CPU each). All three reached the bench's own
mode, 24 25 24 23 (two of them a period out of phase), with 22.432 to
22.433 mV of ripple and 1.899 mV of mean error: no start reached a worse
mode than the bench's, so the ripple rows keep the saved start. The
predictor on those runs parts from their codes at periods 20 to 26 of the
climb, where VOUT lies below the map's 1.4 V and the map holds its end
value, and rejoins the same mode (22.53 mV, 0.42 to 0.44%).

The saved table of the sizing is a different matter (design review S5): it
predicts the worse mode at ss 125 C on the schematic, 19.11 mV against the
bench's 8.18 mV, because its map is the unit table and its start the worst
entry's, not the run's.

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

VOUT is held by a source at VREF's nominal level, and VREF lies 10 mV above
or below it in each period (a PWL that changes at the start of the
period), so every decision goes the way that the case asks. Each corner
runs four cases one after another in one deck. The deck's ``.ic`` holds
the register state as parameters, and each case after the first sets its
own with ``alterparam`` before a ``reset``, which saves the loading of the
kit and the netlist (about 40 s a case on our extraction). The bench
runs with the shunts and without ``bypass`` (the Run times notes,
"Solver trials on the extraction").

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Case
     - Decisions
     - What it shows
   * - pairs
     - down, from up
     - two switches on and two off in turn, so the neighbours of every bit
       differ. Rows 0 and 3 are enabled and take the step; rows 1 and 2
       are quiet and must keep all 32 bits, although a step would change
       16 of them
   * - boundary16, boundary32, boundary48
     - up, down, down, from down
     - the thermometer code at the row boundary b: up at code b with both
       rows enabled (bit b changes), down at b + 1 with one row (bit b),
       down at b with both rows again (bit b - 1, in the row below). The
       first two decisions turn the direction

For every period the bench expects the register after the step, in the
enabled rows only, and reads every gate 45 ns after the decision. It
writes the direction latch, the ready signal, the four row clocks, the
four enables and the data that change with the direction, and finds their
crossings in Tcl. The data that change are the mux outputs of enabled rows
that differ under the old and the new direction.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - direction_to_data_ns
     - from the latch's change to the last data change, the longest over
       the periods that turn the direction
   * - ready_to_clock_ns
     - from the ready edge to the first clock of an enabled row, the
       shortest
   * - setup_margin_ns
     - first clock of an enabled row less the last data change, the
       smallest
   * - bits_wrong
     - gates that did not take their expected value, over every period
   * - row_clocks_wrong
     - clocks that rose in a quiet row or stayed low in an enabled one
   * - enable_margin_ns
     - the first clock of an enabled row less the enable's last change
       before it, the smallest (rows register_enable_settled)
   * - data_unchanged
     - data that should have changed and never crossed half of ``vccd``

The waveforms are written out and their crossings found in Tcl. When the
register is clocked too early its outputs change the muxes' inputs and some
data never change, where a failed ``meas`` would void the run and print no
margin.

The hand figure for both paths is the sum of the kit's Liberty delays,
each stage's load the input capacitance of what it drives and its slew the
next stage's input. For the clock this is the three delay stages and a
``dlclkp_4`` (``CLK`` to ``GCLK``) with 16 flip-flop clocks, for the data the
row's ``dlxtp_1`` (``D`` to ``Q``), a ``buf_4`` with 16 mux selects and the
slower edge of a ``mux2_1`` select arc. ``tests/register_timing.test``
compares the bench with these sums at tt (``sky130_fd_sc_hd__tt_025C_1v80``,
timing-liberty-hand) and at ss -40 C (``ss_n40C_1v76``,
timing-liberty-hand-ss-cold), each within a factor of 1.5. In the test run
of the gated rows' working tree on 2026-12-23:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Ready to clock, bench (ns)
     - Liberty (ns)
     - Direction to data, bench (ns)
     - Liberty (ns)
   * - tt
     - 1.393
     - 1.746
     - 0.611
     - 0.852
   * - ss -40 C
     - 1.668
     - 2.350
     - 0.793
     - 1.416

At tt the bench gives 0.80 of the clock path's sum and 0.72 of the data
path's. At ss -40 C the clock path is 0.71 of its sum, but the data path
only 0.56, past the factor of 1.5, so timing-liberty-hand-ss-cold stands in
``tests/misses``. The slowest arcs of the data path's sum there are the
hold latch's ``D`` to ``Q`` (0.513 ns) and the mux select (0.620 ns). Before
the gated rows, with a ``buf_4`` alone in the data path and a ``clkbuf_4``
in the clock path, the data path was 0.62 of its sum at ss -40 C (0.562
against 0.900 ns). Run at the Liberty's own 1.76 V, that bench gave 0.67 of
the sum with the combined library and 0.75 with the separate corner files.
The rest may be the wiring capacitance that the Liberty tables include and
the kit's cell netlists lack, which we have not checked.

The test timing-no-delay-chain applies a patch to a copy of the tool that
clocks the row gates from ``ready`` itself. At ff 125 C that copy gives a
setup margin of -0.34 ns, with 48 bits wrong, 9 row clocks wrong and 9
data unchanged.

Results on the schematic with the measured wiring
-------------------------------------------------

``signoff run -j 7`` on 2026-12-23 in the working tree of caf205c, which
lays out the controller and the switch row, on an 8-core machine with the
test suite beside it at one file at a time: 32.9 minutes, 9,330 s of CPU.
The unit is W 1.62 um L 1.00 um, sized with the switch row's extracted
wiring (Controller, switch row and capacitor layout notes), and each unit
carries that wiring in the sizing only: the whole regulator is still its
schematic. The start states are the predictor's. The last column is iq with the unit of
W 1.30 um L 0.80 um and the estimated wiring (next section).

.. list-table::
   :header-rows: 1
   :widths: 14 10 14 14 12 14 11 11

   * - Corner
     - Load
     - Start code, VOUT
     - Mean error (mV)
     - Ripple (mV)
     - Lowest VOUT (V)
     - iq (uA)
     - iq at W 1.30 um (uA)
   * - tt
     - 0.1 mA
     - 4, 1.5166
     - -6.70
     -
     -
     - 8.4
     - 8.6
   * - tt
     - 0.5 mA
     - 24, 1.4928
     - 1.90
     - 22.5
     -
     - 8.5
     - 8.6
   * - tt
     - 1 mA
     - 48, 1.4969
     - -2.11
     -
     - 1.4937
     - 11.3
     - 10.7
   * - ss -40 C
     - 0.1 mA
     - 4, 1.4967
     - 2.28
     -
     -
     - 8.0
     - 8.2
   * - ss -40 C
     - 0.5 mA
     - 24, 1.4922
     - 2.28
     - 20.9
     -
     - 8.2
     - 8.2
   * - ss -40 C
     - 1 mA
     - 48, 1.4969
     - -2.07
     -
     - 1.4939
     - 10.8
     - 10.8
   * - ss 125 C
     - 0.1 mA
     - 4, 1.4888
     - 0.59
     -
     -
     - 9.0
     - 8.7
   * - ss 125 C
     - 0.5 mA
     - 28, 1.5093
     - -1.87
     - 8.2
     -
     - 9.6
     - 9.0
   * - ss 125 C
     - 1 mA
     - 54, 1.5008
     - 1.64
     -
     - 1.4982
     - 9.5
     - 9.5
   * - ff -40 C
     - 0.1 mA
     - 6, 1.5244
     - 3.84
     -
     -
     - 8.3
     - 8.2
   * - ff -40 C
     - 0.5 mA
     - 22, 1.5012
     - 3.28
     - 12.2
     -
     - 8.9
     - 8.8
   * - ff -40 C
     - 1 mA
     - 44, 1.5050
     - -1.59
     -
     - 1.4933
     - 8.9
     - 8.8
   * - ff 125 C
     - 0.1 mA
     - 4, 1.5152
     - -0.24
     -
     -
     - 10.3
     - 10.3
   * - ff 125 C
     - 0.5 mA
     - 24, 1.4994
     - 1.26
     - 23.9
     -
     - 10.2
     - 10.2
   * - ff 125 C
     - 1 mA
     - 48, 1.4966
     - -2.49
     -
     - 1.4931
     - 13.4
     - 12.2

Every row is met at every corner: mean error -6.7 to +3.8 mV, ripple 8.2
to 23.9 mV at 0.5 mA, lowest VOUT 1.4931 to 1.4982 V at 1 mA, iq 8.0 to
13.4 uA, and at most 14.9 mV of VREF less the lowest VOUT plus three offset
sigmas. The dropout bench held 1.295 mA at ss 125 C to 1.603 mA at
ff -40 C with VOUT at 1.47 V, within 1.28 to 1.62% of the sizing table.
The register's setup margin was 0.617 ns (ff -40 C) to 0.770 ns
(ss 125 C), no bit or row clock was wrong, and each enable settled at
least 99.26 ns before its gate's edge. Start-up at tt and 1 mA held all 64
gates off, climbed 48 periods and settled at -2.11 mV. At tt the load step
undershot by 1449.96 mV and settled in 4.73 us, and the mean moved by
31.18 mV/V over the VIN step. iq is highest at ff 125 C and 1 mA
(13.4 uA), where the code straddles the row boundary at 48 as at tt.

Corner crossings
----------------

Before the corners count as closed, each bench ran once outside CI at the
crossings that the specification's ranges allow, on our extraction of the
layout (2026-12-24, commit 323e590 with the crossing corners' lookup of the
commit after it). ``signoff/dldo_sky130_crossings.toml`` is the sign-off's
configuration with three corners more:

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 22 22

   * - Corner
     - Process
     - Temperature
     - VIN, ``vccd``
     - Resistors, capacitors
     - What it crosses
   * - ``ss_cold_rc_low``
     - ss
     - -40 C
     - 1.8 V
     - low
     - slow and cold with the passives against the transistors
   * - ``ff_hot_1v71``
     - ff
     - 125 C
     - 1.71 V
     - high
     - fast and hot at a supply 5% low
   * - ``ss_hot_1v71``
     - ss
     - 125 C
     - 1.71 V
     - high
     - the weakest unit switch at a supply 5% low

The specification names VIN 1.8 V only, so 1.71 V, a rail's usual
tolerance, is our own choice, and a miss there is a finding rather than a
failed row. The tool's tables know the five corners of the specification,
so a crossing corner takes the prediction and the unit map of the tool's
corner of the same process and temperature (``target::tool_corner``); its
models, temperature and supply come with ``signoff``'s header as for any
corner.

The runs, each with its own output folder under ``build/crossings``:

- ``signoff sim signoff/dldo_sky130_crossings.toml regulation --corner
  ss_cold_rc_low,ff_hot_1v71,ss_hot_1v71 --at iload=0.0005,0.001 -j 6``
- the same at ``ff_hot_1v71`` and ``ss_hot_1v71`` with ``-D entry=heavy``
  (below)
- ``signoff sim signoff/dldo_sky130_crossings.toml dropout register_timing
  comparator_noise comparator_offset --corner
  ss_cold_rc_low,ff_hot_1v71,ss_hot_1v71 -j 2``
- ``signoff sim signoff/dldo_sky130_crossings.toml startup --corner
  ss_cold_rc_low``

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - ``ss_cold_rc_low``
     - ``ff_hot_1v71``
     - ``ss_hot_1v71``
   * - ripple at 0.5 mA (mV)
     - 23.59
     - 5.45
     - 10.53
   * - mean error at 0.5 mA (mV)
     - 0.974
     - 0.165
     - 1.041
   * - lowest VOUT at 1 mA (V)
     - 1.4917
     - 1.4718
     - **1.4376**
   * - mean error at 1 mA (mV)
     - 1.058
     - **-27.66**
     - **-61.90**
   * - iq at 0.5 and 1 mA (uA)
     - 16.91, 23.33
     - 20.37, 16.14
     - 18.04, 14.91
   * - maximum load (mA)
     - 1.424
     - 1.009
     - **0.904**
   * - setup margin (ns)
     - 1.733
     - 1.862
     - 2.339
   * - row enable before its clock (ns)
     - 97.38
     - 98.32
     - 97.57
   * - bits and row clocks wrong
     - 0, 0
     - 0, 0
     - 0, 0
   * - comparator noise (mV rms)
     - 0.138
     - 0.238
     - 0.219
   * - comparator offset, sigma of 40 (mV)
     - 1.614
     - 2.304
     - 2.109
   * - output capacitance in the run (pF)
     - 92.8
     - 115.8
     - 115.9
   * - unit current at VOUT = VREF (uA)
     - 20.89
     - 14.09
     - 12.64

A figure in bold misses its row's limit.

The start-up run at ``ss_cold_rc_low`` held all 64 gates off while
``rst_n`` was low, its lowest VOUT was -61 uV, it climbed in 49 periods
(the predictor's figure) and settled at +0.89 mV. Everything at the slow
and cold crossing holds. Its margins are those of ``ss_cold`` but for the
ripple, which rises from 19.8 to 23.6 mV with the smaller capacitor.

At 1.71 V the unit carries a third less current at VOUT = VREF (14.1 uA
at ff 125 C against 20.9 uA at 1.8 V), because its source-drain voltage
falls from 0.30 to 0.21 V in the triode region. So the 64 units carry
1.009 mA at ff 125 C and 0.904 mA at ss 125 C when VOUT is 1.47 V, and at
1 mA the code runs to the top and stays there: VOUT settles at 1.4718 V at
ff 125 C, which still meets the 1 mA row, and at 1.4376 V at ss 125 C,
which misses it, with mean errors of -27.7 and -61.9 mV. At 0.5 mA the loop
works and its ripple is smaller than at 1.8 V (5.5 and 10.5 mV against 22.9
and 19.0 mV), because a unit's current now falls steeply as VOUT rises,
which damps the limit cycle. These misses stand in ``signoff/pending``
under ``hakdropsizer:part:crossings``, and design review U8 gives the
cure, a unit sized at the rail's low end. The sizing's 1.25 margin at
1.8 V covers process and temperature, not the supply.

The first regulation runs at 1.71 V started from the saved prediction of
the neighbouring 1.8 V corner (code 24 at ff 125 C and 0.5 mA), 12 codes
below the run's own level, and the bench's 4 settling periods did not
reach it, so the window held the climb (82.0 mV of ripple and -9.0 mV of
mean error at ff 125 C and 0.5 mA). The figures above come from the
runs with ``-D entry=heavy``, which start from the predictor's state at
1 mA and settle over 80 periods before the window; the predictor on the
runs' own inputs gave their ripple within 0.26 and 0.51%.

The passives' corner reaches only the MIM capacitor (92.8 pF at
``ss_cold_rc_low``, 115.8 pF at the high corner, against 104 pF at tt).
Our extraction's wiring resistance and capacitance are Magic's nominal
figures, so the setup margin, the comparator's noise and its offset at
``ss_cold_rc_low`` equal those at ``ss_cold`` to every printed digit.

The stretch rows are judged at tt in CI. ``signoff sim
signoff/dldo_sky130_crossings.toml regulation -D stretch=all --corner
ss_cold,ss_hot,ff_cold,ff_hot --at iload=0.0001,0.0005 -j 5`` measured
them at the other four corners, with the load step at 0.1 mA and the VIN
step at 0.5 mA appended to the runs:

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Row
     - tt (CI)
     - ss -40 C
     - ss 125 C
     - ff -40 C
     - ff 125 C
   * - undershoot (mV)
     - 1449.7
     - 1453.4
     - 1429.1
     - 1449.0
     - 1442.7
   * - settling (us)
     - 4.93
     - 4.93
     - 4.93
     - 4.83
     - 4.83
   * - line regulation (mV/V)
     - 33.08
     - 23.16
     - 21.17
     - 58.6
     - 5.16

The tt column is the CI run of 2525cc8. The undershoot misses its 100 mV
at every corner for the reason given under the stretch rows (a climb of
one code a period cannot follow a tenfold load step), and so does the
line regulation against its 5 mV/V, narrowly at ff 125 C, where the 0.1 V
VIN step moves the mean by 0.52 mV, and most at ff -40 C (5.9 mV).

The crossing and stretch runs took 72 minutes of wall time on 8 cores
(23:07 to 00:19) and about 27,300 s of CPU in their transients (4,330 s
for the first six regulation runs, 7,380 s for the four that settled over
80 periods, 11,700 s for the eight stretch runs, 2,050 s for the start-up
run and 1,870 s for the rest), about 6,300 reference runs of 4.30 s. None
of it is in CI.

The datasheet prints this table from the stretch run's logs, kept with the
CI run's tables in ``tests/fixtures/datasheet``. ``signoff``'s own
``values.csv`` of that sweep leaves the stretch rows out, because the runs
at the load that does not step print none of their figures.

The behavioural Verilog model
-----------------------------

An SoC's digital simulation takes the regulator as ``sky130/dldo.v``, with
its parameters in ``sky130/dldo_parameters.vh``; ``hakdropsizer views``
writes both from the target and the sizing, and the build must leave them
unchanged. The model has the symbol's ports, the supplies, ``vref`` and
``vout`` as SystemVerilog ``real`` ports (``iverilog -g2012``), ``clk`` and
``rst_n`` as wires. At each rising clock edge the comparator takes the sign
of VOUT minus VREF, and 5 ns later (the sizing's update delay) the 64-bit
register steps once, a 0 entering at bit 0 on "up" and a 1 at bit 63 on
"down", so it saturates at both ends. ``rst_n`` low sets every bit, so
every switch is off, and holds them. Between these events VOUT is
integrated with the code held, from the unit current map at tt 27 C (181
points of the sized unit's I-V table, 0 to 1.8 V in 10 mV steps, as the
loop predictor reads it), the load and 100 pF, in the predictor's
Runge-Kutta steps. The load is no port of the symbol, so a testbench sets
it in amperes (``dut.iload``). The map holds for VIN and ``vccd`` at 1.8 V,
and the model prints a warning when either lies more than 10% away. It
carries neither the comparator's noise nor its offset, so its limit cycle
is the noise-free one of the predictor at tt.

``tests/verilog_model.test`` runs the model under Icarus Verilog 13:

- fed the decisions of the regulation run at tt and 0.5 mA of the CI run of
  2525cc8 (on our extraction, from code 24 and 1.49276 V, with the VIN step
  after period 36), the register gives the run's code at all 61 period
  starts. ``hakdropsizer decisions`` writes that case from the run folder
  (``tests/fixtures/dldo_model/``): the code at each period start and VOUT
  minus VREF at each rising edge, where VREF carries the run's noise. Every
  step of the run followed the sign, the closest margins being -2.04 and
  +3.39 mV against the comparator's trip point of +1.35 mV at tt;
- ``rst_n`` low gives code 0 and holds it over three edges of "up", and the
  code climbs after the release; 63 units and two "up" decisions give 64
  and 64, one unit and two "down" decisions give 0 and 0;
- with the code held at 24 and no load, VOUT rises over one period by
  24 I T / C of the map within 1% (0.16% off), and with no unit on the
  0.5 mA load discharges it along the roll-off's exponential;
- the model's own loop at tt and 0.5 mA without noise gives the
  predictor's code at each of 41 period starts, and VOUT within 0.1 mV;
- a missing parameter file or a cut line of it fails the compile, and a
  capacitance of 0 or an update delay past half the period stops the run
  with ``$fatal`` before the first edge.

Faults of the switch width and the capacitor
--------------------------------------------

Two planted faults change the generator's parameter, so that the
schematic and the layout change together (``tests/fault_patches.test``
builds both in a copy with each patch). Before planting each, we estimated
with the predictor whether the specification's row should catch it.

``half_unit_width`` halves the unit width in the sizing that both views
read (W 0.81 um). The sizing test's deck with 64 such units gave 0.67 to
0.89 mA at VOUT 1.47 V over the corners, so the 1 mA of ``max_load``
should fail at every corner. In ``signoff run --only faults`` on
2026-12-23 the dropout bench held 0.667 mA at ss 125 C to 0.875 mA at
ff -40 C, and the fault was caught. The same patch names ``load_1ma`` in a
second entry that runs at a release.

``half_mim_fingers`` keeps the unit side and halves the unit count (27 of
55 units, 49.1 pF). The predictor at 49.1 pF gave 13.2 to 25.9 mV of
ripple at 0.5 mA with the nominal map, and at most 34.5 mV at +-1% of it
(ff -40 C), under the ripple row's 40 mV, so it expected the fault to be
missed. The same run gave the regulation bench's ripple at 0.5 mA as
16.3 mV at tt, 32.5 mV at ss -40 C, 13.3 mV at ss 125 C, 18.8 mV at
ff -40 C and 16.7 mV at ff 125 C, so the ripple row holds with half the
capacitor and the fault is missed, as the predictor said and as design
review R8 warned. The design is not weakened to catch it. It stands in
``signoff/pending`` with these figures. Its five regulation runs ran one
after another in the faults check, about 25 minutes of wall time, which
the CI hour does not hold beside the rest, so its entry runs at a
release.

Results on the schematic with the estimated wiring
--------------------------------------------------

``signoff run -j 7`` on 2026-12-23 in the working tree of the gated rows
(the product of commit b5376b4, unit W 1.30 um L 0.80 um sized with the
estimated wiring), on an 8-core machine with the test suite beside it:
34.5 minutes, 9,384 s of CPU. The start states are the predictor's. The last column is iq in the CI run of
850a65e, before the gated rows.

.. list-table::
   :header-rows: 1
   :widths: 14 10 14 14 12 14 11 11

   * - Corner
     - Load
     - Start code, VOUT
     - Mean error (mV)
     - Ripple (mV)
     - Lowest VOUT (V)
     - iq (uA)
     - iq before (uA)
   * - tt
     - 0.1 mA
     - 6, 1.5217
     - 0.09
     -
     -
     - 8.6
     - 16.0
   * - tt
     - 0.5 mA
     - 24, 1.5048
     - -0.80
     - 22.5
     -
     - 8.6
     - 15.8
   * - tt
     - 1 mA
     - 48, 1.5077
     - 0.82
     -
     - 1.4911
     - 10.7
     - 16.5
   * - ss -40 C
     - 0.1 mA
     - 4, 1.5042
     - 0.07
     -
     -
     - 8.2
     - 15.0
   * - ss -40 C
     - 0.5 mA
     - 24, 1.5035
     - -2.37
     - 21.0
     -
     - 8.2
     - 15.0
   * - ss -40 C
     - 1 mA
     - 46, 1.4909
     - 2.13
     -
     - 1.4982
     - 10.8
     - 16.4
   * - ss 125 C
     - 0.1 mA
     - 4, 1.4933
     - 4.00
     -
     -
     - 8.7
     - 15.7
   * - ss 125 C
     - 0.5 mA
     - 26, 1.4941
     - -2.67
     - 18.3
     -
     - 9.0
     - 16.3
   * - ss 125 C
     - 1 mA
     - 54, 1.5045
     - 0.85
     -
     - 1.4974
     - 9.5
     - 17.9
   * - ff -40 C
     - 0.1 mA
     - 4, 1.4775
     - 3.90
     -
     -
     - 8.2
     - 15.5
   * - ff -40 C
     - 0.5 mA
     - 20, 1.4914
     - 3.80
     - 30.3
     -
     - 8.8
     - 17.0
   * - ff -40 C
     - 1 mA
     - 42, 1.5057
     - 0.29
     -
     - 1.4953
     - 8.8
     - 17.2
   * - ff 125 C
     - 0.1 mA
     - 6, 1.5220
     - 0.61
     -
     -
     - 10.3
     - 18.5
   * - ff 125 C
     - 0.5 mA
     - 24, 1.5052
     - -0.09
     - 23.9
     -
     - 10.2
     - 18.2
   * - ff 125 C
     - 1 mA
     - 46, 1.4934
     - 0.01
     -
     - 1.4918
     - 12.2
     - 18.8

Every row is met. With the gated rows iq fell by 5.6 to 8.4 uA at every
corner and load, to 8.2 to 12.2 uA. It is highest where the limit cycle
straddles a row boundary, so that both rows clock in half of the periods:
at tt and 1 mA the code runs 47, 48, 49 around the boundary at 48, and
1.5 rows clock on average. The hand figure for that run (the tt and 1 mA
codes of the window, 1.5 rows) is 0.55 pF and 9.9 uA against 10.7 uA in
the run. Of it the comparator draws 2.6 uA, the ready path, the delay
chain and the clock gates' inputs 1.5 uA, and the clocked rows 5.8 uA (row
clocks 1.1, flip-flop clocks 2.2 and direction path 2.5). So iq at tt and
1 mA stays above 8 uA because of the boundary at code 48. With the edge
inside a row, as with a bubble below the code (next paragraph), the same
point draws 9.5 uA. The ripples and lowest VOUTs are those of the CI run
of 850a65e to the digits shown, except the ripple at ss 125 C and 0.5 mA
(19.8 to 18.3 mV). The mean error moved by less than 0.1 mV at four
points, and by more at ss 125 C and 0.5 mA (-2.50 to -2.67 mV), ff -40 C
and 0.1 mA (2.68 to 3.90 mV) and tt and 1 mA (1.33 to 0.82 mV), where the
loop took another limit cycle.

A bit flipped in a quiet row stays until the code's edge reaches that row.
The regulation bench at tt and 1 mA with unit 5 started off below the
predicted code 48, two rows from the edge (``signoff sim
signoff/dldo_sky130.toml regulation --schematic --corner tt --at
iload=1e-3 -D bubble=5``, 2026-12-23), kept unit 5 off at every time
point of the run (word 0 of its codes read 65503 throughout). Its mean
error was 0.72 mV, its lowest VOUT 1.49107 V and iq 9.45 uA, so the
regulation rows still hold: the loop carries the load with one more unit
at the edge.

With two delay cells and a PULSE clock (CI run of 3e3f4fe) ss -40 C at
0.1 mA read -21.1 mV and missed the 20 mV row; it now reads +0.08 mV, and
we have not separated which change, or another limit cycle, moved it.

The stretch figures below come from the CI run of 7594e1d (clean clone,
2026-12-22), the last that appended the steps at every corner, before the
gated rows. Since 597a1f0 the steps run at tt alone. With the gated rows
the sign-off run above gives at tt an undershoot of 1448.9 mV, a settling
time of 4.73 us and a line regulation of 47.15 mV/V. The crossing run at
the other corners has not been repeated on the gated rows.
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

The dropout bench in the same run gave the same figures as before the
gated rows to four digits (and as in the CI run of 325508d), since its
code stays at the top:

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

The register-timing bench in the same run, worst over its four cases:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Direction to data (ns)
     - Ready to clock (ns)
     - Setup margin (ns)
     - Enable margin (ns)
     - Bits wrong
     - Row clocks wrong
   * - tt
     - 0.611
     - 1.393
     - 0.677
     - 99.48
     - 0
     - 0
   * - ss -40 C
     - 0.793
     - 1.668
     - 0.748
     - 99.28
     - 0
     - 0
   * - ss 125 C
     - 0.767
     - 1.660
     - 0.770
     - 99.32
     - 0
     - 0
   * - ff -40 C
     - 0.513
     - 1.194
     - 0.617
     - 99.54
     - 0
     - 0
   * - ff 125 C
     - 0.503
     - 1.245
     - 0.677
     - 99.56
     - 0
     - 0

Against the bench before the gated rows the direction reaches the data
0.17 to 0.26 ns later, through the hold latch, and the clock reaches the
rows 0.05 to 0.12 ns later, through the clock gate. The setup margin fell
by 0.02 to 0.11 ns and is still smallest at ff -40 C (0.617 ns).
The start-up bench at tt and 1 mA held all 64 gates off while ``rst_n``
was low, kept VOUT above -0.06 mV and climbed for 49 periods (the predictor
gave 48), after which the window's mean error was +0.82 mV (-0.20 mV
before the gated rows). While the register climbs, the code's edge crosses
each row boundary once, and the rows take over one after another.
