* a flat netlist of three resistors on two nets and four capacitors
.subckt dldo vin vout vss
R1 vout vout.n1 1.0
R2 vout.n1 xcapacitor.vout.t0 0.25
R3 vin vin.n2 2
C1 vout vss 1p
C2 vout.n1 vss 500f
C3 vin vss 0.25p
C4 vin vout 250f
.ends
