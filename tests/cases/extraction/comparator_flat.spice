* the comparator's inn devices of a flat netlist, their gates on two
* nodes of the vout network, and three MIM units
.subckt dldo vout vss
X1 xcomparator.intn vout.t1 xcomparator.tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=11.28 l=0.5
X2 xcomparator.tail vout.t2 xcomparator.intn vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=11.28 l=0.5
X3 xcomparator.intp vref xcomparator.tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=11.28 l=0.5
X4 vout.t3 vss sky130_fd_pr__cap_mim_m3_1 l=29.97 w=29.97
X5 vout.t4 vss sky130_fd_pr__cap_mim_m3_1 l=29.97 w=29.97
X6 vout.t5 vss sky130_fd_pr__cap_mim_m3_1 l=29.97 w=29.97
X7 vout.t6 gate0 vin.t0 vin.t1 sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=1.62 l=1
X8 vout.t7 gate1 vin.t2 vin.t3 sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=1.62 l=1
X9 vout.t8 gate2 vccd vccd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=1.62 l=1
X10 vout.t9 gate3 vin.t4 vin.t5 sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=1
.ends
