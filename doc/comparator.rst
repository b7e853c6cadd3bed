Comparator dldo_comparator
==========================

The regulator compares VOUT with VREF once a clock period in a StrongARM
latch, the comparator of Figure 4 of West's thesis ("Techniques for Digital
Low Dropout Regulator Modeling and Transient Response Enhancement", Section
3.1) without the equalization device. While ``clk`` is low, four PMOS
devices precharge both latch outputs and both integration nodes to
``vccd``. When ``clk`` rises, the tail turns on, the input pair discharges
the integration nodes at rates set by ``inp`` and ``inn``, and once they
have fallen by a threshold the cross-coupled pair regenerates. Both latch
outputs drive equal inverters, so each sees the same load, and ``outp`` goes
high when ``inp`` is above ``inn``. In the regulator ``inp`` takes VOUT and
``inn`` VREF; the set-reset latch and the ready OR of the two outputs
belong to the controller.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - precharge while low, decide on the rising edge
   * - inp, inn
     - in
     - inputs, about 1.5 V in the regulator
   * - outp, outn
     - out
     - inverted latch outputs, both low during precharge
   * - vccd, vss
     - supply
     - 1.8 V and ground

Sizing
------

``hakdropsizer size`` sizes the cell in three steps. Take the run of the CI
clone of commit 2360888 as the example.

1. A matching study puts 40 pairs of diode-connected ``nfet_01v8`` (W 2 um,
   L 0.5 um, 40 uA each) in one deck with a fixed seed. It gave a pair
   sigma of 7.16 mV, so a matching coefficient of 7.16 mV um.
2. The offset that the VOUT budget allows is (20 - 12) / 3 = 2.67 mV sigma:
   three sigma plus the loop's worst mean error of 12 mV (the review's loop
   model) within the 20 mV error limit. The input pair gets 80% of it,
   2.13 mV, which needs 11.3 um2 per input device, so two units of
   W 11.28 um by L 0.5 um each. The latch devices are 2 um by 0.3 um, since
   at 1 um by 0.15 um they gave the comparator as much offset as the pair.
3. Fifteen candidates (tail L 0.15, 0.3, 0.6 um; gate capacitors of
   W 2 um and L 0.5 to 8 um on each integration node) are simulated at the
   five corners. The noise estimate is sqrt(P/2), with P the ``.noise``
   power of the static case up to 1/(integration time); the decision time
   is taken at 1 mV. The tool keeps the fastest candidate whose estimate
   is at most 0.3 mV at every corner and which decides within 2 ns: tail L
   0.15 um and capacitors of 2 um by 2 um (estimate 0.275 mV, decision
   1.18 ns). The precharge devices of the integration nodes are 0.5 um wide
   for each um2 of their capacitor. With 0.5 um they kept 30 mV of the last
   decision after 4 ns of precharge at ss -40 C, and the next decision was
   then always the opposite one.

Layout
------

The input units sit in one row at one pitch as a common-centroid quad
A B B A, with a dummy (every terminal on ``vss``) one pitch beyond each end
and a gate capacitor beyond each dummy. The tail, latch and inverter NMOS
sit above them inside a p+ guard ring on ``vss``, and the PMOS sit in their
own n-well inside an n+ ring on ``vccd``. Routing uses li1 to met2. The cell
is 444 um2.

Sign-off figures
----------------

From ``signoff run signoff/dldo_sky130.toml`` in the CI run of commit
ebc836c, on the extracted netlist, with 1000 decision cycles in the noise
bench and a longest step of 50 ps in the trip search. DRC (KLayout and
Magic), LVS and extraction pass, and the centroid fault is caught.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss -40 C
     - ss 125 C
     - ff -40 C
     - ff 125 C
   * - comparator_noise (mV rms)
     - 1.0
     - 0.191
     - 0.138
     - 0.215
     - 0.152
     - 0.242
   * - offset sigma, 40 samples (mV)
     - 8.0 (2.667 budget)
     - 1.75
     - 1.61
     - 1.85
     - 1.67
     - 1.99

The locked offset row is judged at tt. The project's rows
comparator_offset_corners and comparator_offset_budget hold the same 40
samples at every corner, to the limit and to the budget. The project's row
comparator_noise_budget holds the noise figure at every corner to the
sigma that the regulation bench injects on VREF (0.2745 mV; the Regulator
notes, "Regulation bench").

How the noise is measured
-------------------------

``.noise`` means nothing on a latch at its metastable point, so the bench
takes the static case of the integration phase: ``clk`` high and the four
precharged nodes held at ``vccd``, with the differential current of the two
integration nodes as the output. A ``trrandom`` source of type 2 at the
input then carries that density, stepping at half the integration time or
less, with the ``.noise`` power up to 1/(2 step) as its variance. The bench
finds the trip point with the source off, counts decisions over 1000 cycles
at two differences about it, and takes
sigma = (dV2 - dV1) / (probit(p2) - probit(p1)). The first two differences
are placed one estimated sigma either side of the trip point, so the shares
land near 0.16 and 0.84, where a figure from 1000 cycles carries a relative
error of about 3.4%. The 1 mV limit lies four times above the largest
figure.

The specification's comparator_noise row speaks of ``trnoise`` sources
sized from ``.noise``. We use ``trrandom`` of type 2 in their place,
because ngspice 45 takes a new ``trnoise`` draw at every start whatever the
seed, while ``trrandom`` repeats under a fixed seed, so that a bench's
figure can be reproduced. The test ngspice-trrandom-repeats in
``tests/ngspice.test`` shows it: two runs of one small deck under the same
seed give equal ``trrandom`` samples and unequal ``trnoise`` samples. If
``trnoise`` ever repeats, that test fails and the choice is to be looked at
again.

Two things about ngspice matter here. The source sets no breakpoints, so
the time step is held to half the source step: at a whole step, Gear
integration moved the shares by a third, while half and a quarter gave
figures within 1% of each other (trial of 2026-12-22 at tt, ff -40 C and
ss 125 C on the schematic). And the trapezoidal rule rang
on the capacitive currents at each step of the source, so the noise benches
use Gear integration.

The kit's ``nfet_01v8`` model gives more channel noise than the
long-channel 2/3: at the input pair's bias a single unit's drain noise is
4kT gamma gm with gamma of about 1.9 (noise emulation test of 2026-12-21).
The hand check of the ``.noise``
density in ``tests/noise.test`` takes gamma from that single unit.
