* dldo, extracted by Magic
.subckt dldo vin vout vss
X0 vout vin vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
C0 vout vss 1p
C1 vin vss 100f
C2 vin vout 0.25p
C3 vout vss 2.5e-13
C4 vout tail 0.1p
C5 tail vss 0.2p $ **FLOATING
.ends dldo
