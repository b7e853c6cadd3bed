* a flat netlist whose resistance from vout to the switch row's bus is 2 ohm:
* 1 ohm, then two of 2 ohm in parallel; the bus's own resistor is shorted,
* the capacitor's branch ends open and the other net stands apart
.subckt dldo vout vss
R1 vout vout.n1 1.0
R2 vout.n1 xswitches.vout.n0 two
R3 vout.n1 xswitches.vout.n0 2.0
R4 xswitches.vout.n0 xswitches.vout.t0 5.0
R5 vout xcapacitor.vout.n0 0.25
R6 other.n0 other.n1 3.0
C1 vout vss 1p
.ends
