Layout
======

``hakdropsizer layout`` writes a Magic Tcl script for each cell and runs it
in batch. The controller ``dldo_controller`` and the switch row
``dldo_switches`` are drawn to sit under the output capacitor
``dldo_capacitor``, so both use li1, met1 and met2 only: met3 above them is
the capacitor's bottom plate on ``vss``. The controller's register outputs
leave at its top edge at the switch row's unit pitch, so that each gate
wire runs straight up into its unit.

Controller
----------

The controller is five rows of ``sky130_fd_sc_hd`` cells. The bottom row
holds the control cells in the schematic's order: the tie cell, the
direction latch, the ready OR, the delay chain, and for each register row
its two enable ANDs, the enable OR, the clock gate, the direction hold latch
and the direction buffer. A tap cell stands wherever the next cell would end
more than 14 um from the last tap. Above it, the four register rows each
hold sixteen slices in bit order from the left, and each slice is a tap, the
``mux2_1`` and the ``dfstp_1`` (14.26 um). A tap closes every row. Every cell
is placed by reference to the kit's own layout (``getcell``), and Magic
copies the kit's GDS of each cell into ours, so nothing of the kit is kept
in the repository.

The rows are not abutted. Above each row runs a channel of met1 tracks, and
every signal pin reaches its net's track through a met2 stub straight up
from a contact on the pin. The generator reads the pins and obstructions of
each cell from the kit's LEF and picks, for every pin, the contact (an mcon
on li1 with the via1 stacked on it, or a via1 on a met1 pin such as
``SET_B``) whose met1 pad clears the cell's own met1 and whose met2 column
clears the other pins' columns. One slice is planned and repeated, with the
columns compared across the slice boundary. So our met1 only runs along
the channels, our met2 only crosses them, and no wire of ours crosses
another on its own layer.

Nets that join rows run in a spine of met2 columns left of the rows: the
row clocks and directions from the control row, ``rst_n``, the ties, and
the bits at each row's ends, which the next row's mux and the row enables
read. Each register output leaves the channel above its row in a met2
column of its own, a quarter slice (3.565 um) from the next one, and runs
up through the rows above to the top edge, where ``gate<k>`` is labelled.
The four rows' columns interleave, so position ``j`` at the top edge is bit
``(j % 4) * 16 + j / 4``. The rails of every row run out to met2 straps on
``vss`` and ``vccd`` at both ends of the rows.

Switch row
----------

The 64 units stand in one row at the 3.565 um pitch, in the controller's
interleaved order, each from the kit's ``pfet_01v8`` generator with its
gate contacted below it and carried to the bottom edge on met2. The units
share one n-well with an n-tap strip along the row just above the devices,
tied to every source stub, so the well and the sources are on ``vin``
together. The ``vout`` bus is met2, 20 um wide, over the devices, and takes
each drain through a via column. The ``vin`` bus above it is 14 um of met1
and met2 joined by vias, which the source stubs reach under ``vout``. Both
buses are labelled at both ends. At L 1.0 um the source and drain stubs
narrow to fit the pitch.

Capacitor
---------

The 55 units of ``cap_mim_m3_1`` (29.97 um square) come from the kit's
generator, one at every point of a grid of eight columns, filled row by row
from the bottom left, so the last row holds seven. The unit count is the
one parameter that the schematic's ``dldo_capacitor`` shares, and both
take it from ``capacitor::size``. The generator puts each bottom plate's
contact at the unit's right, so the met3 plates abut along a row at
31.83 um, and the rows stand 31.17 um apart, the generator's 1.2 um between
mims. Met3 fills the gaps between the rows, so the bottom plates are one
``vss`` sheet over the rows below. Each top plate's met4 is joined by a
6 um bridge to the unit above it, and the top unit of each column reaches
a 3 um met4 bus on ``vout`` above the array. The bridges pass left of the
met4 strip that the generator puts over each bottom plate's contact.

Floorplan under the capacitor
-----------------------------

``hakdropsizer layout`` writes ``build/dldo_sky130/floorplan.rpt``, which
sets the rows against the capacitor's drawn outline. Build of this commit:

.. list-table::
   :header-rows: 1

   * - Part
     - Width (um)
     - Height (um)
   * - capacitor, 55 units of 29.97 um in 8 by 7, with its vout bus
     - 254.64
     - 221.39
   * - controller (spine and straps included)
     - 241.09
     - 39.90
   * - switch row
     - 228.16
     - 35.55
   * - both stacked
     - 241.09
     - 75.45

The register rows are 6.94 um apart and no cell lies more than 6.9 um from
a tap. Both cells fit inside the capacitor's outline, and the height left
over is room for the comparator at the array's edge and its sense wire
(design review R12).

Whole regulator
---------------

The top cell ``dldo`` places the four cells by reference and wires them
with a few rectangles of its own. The capacitor array is placed mirrored,
so that the place its last row leaves empty (55 units in 8 columns leave
one) lies at the top left, 31.83 um wide and 32.17 um tall between the
plates below it and the ``vout`` bus. The comparator sits there. It senses
``vout`` through a via2 and via3 stack from its ``inn`` track onto the
met4 bridge that joins the plate below it to the bus, so the sense wire is
a few micrometres long and carries no switch current.

The controller and the switch row are both flipped upside down and stand
under the plates, the controller on top. Its ports at the left end then
face the comparator, and its gate columns at its lower edge meet the
switch row's gate pins, 0.5 um below, through short met2 bridges. The
switch row is shifted by 0.075 um against the controller so that each pin
lies on its column.

A channel 9 um wide left of the array carries what must reach met3 and
met4, which the plates cover everywhere else:

.. list-table::
   :header-rows: 1

   * - Net
     - Route
   * - ``vout``
     - the switch row's ``vout`` bus, continued on met2 into the channel, a
       via2 and via3 array onto a met4 riser 2.5 um wide, which climbs to
       the array's met4 bus
   * - ``vin``
     - the switch row's ``vin`` bus, continued on met2 to the left edge
   * - ``vccd``, ``vss``
     - met3 straps, fed by met1 bands from the controller's straps and from
       the comparator's rings; a met3 tab joins the ``vss`` strap to the
       plates
   * - ``outp``, ``outn``
     - met2 lanes from the comparator's outputs down the channel to the
       controller's own met1 stubs
   * - ``clk``, ``vref``
     - a via2 on the comparator's track, met3 to the channel, then met2 to
       the left edge
   * - ``rst_n``
     - met1 from the controller's spine column to the left edge

Every port is labelled on metal, ``vout`` on the riser. The block measures
263.64 by 221.39 um, 58,367 um2 against the 60,000 um2 of the area row
(``dldo.area_um2`` in ``signoff run``). The capacitor alone is 56,375 um2.

The comparator's place is fixed by the array. The planted centroid fault
moves two input units ten pitches along the row, which widens the
comparator past that place, so the fault's build draws the comparator
alone (``hakdropsizer layout --only comparator``).

The LEF view
------------

An SoC places ``dldo`` by its LEF, ``sky130/dldo.lef``, which Magic writes
from the top cell at the end of its script (``lef write dldo -hide``) and
the build commits. Each port is a pin on the metal of its label, with the
port's direction and use (``vin`` and ``vccd`` power, ``vss`` ground), and
every other shape lies under a solid obstruction on its layer, from the
n-well to met4. The pins therefore sit where the labels are: ``vin``,
``vref`` and ``clk`` on met2, ``rst_n`` on met1 and ``vccd`` and ``vss`` on
met3 at the channel's left edge, and ``vout`` on the met4 bus along the top.
Written shape by shape instead, the LEF took 12,194 rectangles (563 kB),
which a router at the level above has no use for, because it must not
enter the block. The abstract is 263.64 by 221.39 um, and its left edge,
the channel's, lies 9 um left of the cell's origin at the capacitor
array's corner (``ORIGIN 9.000 0.000``).

The build checks Magic's file before it commits it: one whole macro with a
size, every port a pin of its direction with a shape, and no other pin
(``tests/layout_top.test`` plants a missing pin, a changed direction, a
pin that is no port, a missing size and a cut file, each of which fails).
``signoff``'s lef check reads the committed file in every CI run: its size,
each pin on its own net's metal, and every piece of metal under a pin or
an obstruction. The build must leave the committed LEF unchanged.

Our extraction
--------------

``hakdropsizer layout`` ends with our extraction of ``dldo``, meant for
``signoff`` to take in place of its own (``extracted`` in the cell's
entry). It carries Magic's resistance on ``vin`` and ``vout`` and on the
controller's nets that span its rows, and the capacitance of every net.
Magic's ``extresist`` only traces a net through the cell that holds its
devices, so the controller is flattened first. A copy of the top cell is
drawn over the flattened controller, the switch row and the capacitor are
flattened into it, and ``vin`` and ``vout`` are each traced as one network
from the channel through the switch row's buses, the riser and the plates
to the comparator's input. The controller's nets are traced in the
flattened controller, and ``ext2spice`` writes one flat netlist with the
resistor networks in place. The comparator stays a cell of its own, and
coupling capacitance between two signal nets is written as a capacitor
from each net to ``vss``; the Run times notes give the reason for both.

The kit cells' inner nodes are renamed after their position by the
flattening (``a_X_Y#`` at the node's lowest, leftmost point). The kit
cells stand unrotated in the controller, so that point only moves by the
cell's offset, and the extraction gives each node back its name in the
schematic's hierarchy (``xcontroller.xflop7.a_1032_413#``). A bench's
``.ic`` therefore reaches the same flip-flop nodes on both netlists, and
the extraction fails if a flip-flop's storage node is missing. Each other
hierarchical name keeps Magic's path with dots, and the controller labels
its inner nets, so the schematic's names (``xcontroller.direction``) hold.

``ext2spice`` marks each node's capacitance to the substrate
"``**FLOATING``". The first form of the extraction left all of those out,
on the reading that they repeated what the net's own node held; they do
only on the nodes that ``extresist`` adds to a traced net, which carry
again the coupling that ``ext2spice`` writes on the net's own node. So
the substrate capacitance of every net is kept, and the capacitors on
``extresist``'s nodes are left out unless the net's own node holds none
(the delayed ready, whose node ``extresist`` replaced by two of its own).
Net by net, the first form read the controller's row clocks and
directions 20 to 40% below signoff's "c" extraction of the same cell, the
delayed ready at nothing against 33 fF, and the comparator's inner nodes
20% low; the present form agrees with it within 10% on 163 of its 177
nets (a comparison of the two netlists' capacitance per net, each coupling
counted on both of its nets, 2026-12-24).

Build of this commit: 2,066 resistors (768 on ``vin``, 492 on ``vout``,
356 on each row's direction, 304 on each row clock, 70 on the direction,
40 on each row enable) and 11.6 pF of capacitance. ``tests/extraction.test``
sets the total against signoff's "c" extraction of the same cell counted
the same way (11.4 pF), and the load path from ``vout`` to the 64 drains
(2.74 ohm) against a hand figure of the drawn band, vias and riser (1.74
ohm), which misses the drain contacts and is a listed miss. So is the
sense path, because ``ext2spice`` names both ends of the via stack between
the top cell's ``vout`` and the comparator's input ``vout``.

Every CI run's ``signoff run`` names the cell's layout and our extraction
and judges DRC, LVS and extraction on ``dldo`` (its first pass was on
2026-12-24, outside CI). Every regulation run on the
extraction with the benches' former solver (Gear and KLU) stopped with
"timestep too small" at a rising clock edge, at 350 ns at tt and 1 mA;
with 1 Tohm from every node to ground (ngspice's ``rshunt``) or with
Sparse 1.3 in place of KLU the same runs go through (the Run times notes,
"The extracted regulator"). The benches now take the shunts.

Wiring of the switch row
------------------------

``hakdropsizer wiring`` extracts the switch row with Magic (``extresist``
on the GDS) and solves the extracted resistor network in ngspice, each unit
replaced by a current source of the unit current at the sizing's weakest
point, 19.74 uA. The mean drop from ``vin`` to a unit's source and from its
drain to ``vout``, over the unit current, is the resistance that the
sizing then puts in series with each unit's source and drain in its sweeps
and in the sizing test. The hand figure adds the diffusion contact (585 ohm
a cut in the kit's extraction table, over the cuts that fit the drawn
contact), the li1 over it (12.8 ohm a square, as a strip that collects its
current along its length, R / 3) and the unit's share of its bus, fed from
both ends (64 R / 12).

.. list-table::
   :header-rows: 1

   * - Unit
     - Side
     - Extracted (ohm)
     - Worst unit (ohm)
     - Hand (ohm)
   * - W 1.30 um, L 0.80 um (3 cuts)
     - source
     - 266.0
     - 271.8
     - 230.1
   * -
     - drain
     - 229.6
     - 233.5
     - 232.2
   * - W 1.62 um, L 1.00 um (4 cuts)
     - source
     - 276.4
     - 282.3
     - 189.3
   * -
     - drain
     - 240.0
     - 243.9
     - 191.5

The buses themselves are 1.02 ohm (``vin``) and 1.43 ohm (``vout``) end to
end, 5 to 8 ohm a unit. Almost all of the wiring is the unit's own diffusion
contacts and the li1 on them, about 230 ohm a side. The sizing's estimate
was 100 ohm at the drain and nothing at the source. With the first
measurement the weakest current of W 1.30 um L 0.80 um fell from 20.13 to
19.61 uA, still above the 19.53 uA that the margin needs, but every
candidate's map moved with it, and the sizing took W 1.62 um L 1.00 um
(predicted worst ripple 24.6 mV, against 25.5 mV for W 1.30 um L 0.80 um).
Laid out at that size, the row measured within 5% of the first figures,
and the sizing with those chose the same unit (1.264 mA for 64 units at
sf 125 C, 24.4 mV), so the sizing and the layout agree. ``make`` measures
the row after every build, and CI fails when the committed measurement
changes.

The source side measures more than the hand figure (1.46 times at L 1.0 um),
and the difference is not traced. ``tests/wiring.test`` holds each side to
a factor of 1.5 of the hand figure. Note that the kit's BSIM4 models carry a
source and drain resistance of their own (``rdsw``), fitted to measured
devices, so part of the contact resistance may be counted twice. We keep
the extraction's figure, because the switch row's ``rc`` netlist from
``signoff`` carries the same resistors (1,986 of them), and the regulator's
extracted netlist will.

Run times
---------

In ``signoff run`` of the working tree of this commit (2026-12-23, 8 cores,
seven runs at once), DRC of the three cells took 11 s, LVS 10 s and
extraction 10 s of wall time. The controller's LVS took about 8 s of that
(3,160 devices and 69 ports), the switch row's about 2 s, and the switch
row's ``rc`` extraction about 6 s. With the capacitor array as a fourth
cell, in the CI run of 88eb54e (under the load of the whole sign-off and
the tests), DRC took 29 s, LVS 10 s and extraction 10 s. ``hakdropsizer
layout`` takes about 14 s for the four cells, most of it the controller's
contact search, and ``hakdropsizer wiring`` about 2 s.

Tests
-----

``tests/layout_controller.test`` checks that every instance of the
schematic is placed once with the slices in bit order, the tap reach on the
built plan and on rows just past 14 um and just inside it (both orders of
two rows), the output columns at one pitch, a missing slice, a repeated
instance, a kit cell that the LEF lacks, a missing and a garbled LEF, an
unlabelled port, no via2 or metal above met2 in the built GDS, a planted
met3 shape, a cut-off and a missing GDS, and the stacked rows against the
capacitor's outline and against outlines 0.01 um smaller.
``tests/layout_switches.test`` checks the row's placement and pitch, its
labels, its layers and a missing, repeated or garbled order entry.
``tests/layout_capacitor.test`` checks the array's grid and pitch, half the
count in both views, a garbled count or side, and its layers, and
``tests/fault_patches.test`` builds both views with each planted fault's
patch in a copy. ``tests/wiring.test`` checks the measurement against the
hand figure, the hand figure of a bus against its squares, and the
extraction's inputs that must fail: a missing netlist or layout, a garbled
resistor, a device that is no unit switch, a stray port, a missing
subcircuit and a garbled measurement file.
