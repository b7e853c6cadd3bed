* A kit cell and a bench source: the cell's devices are read from the kit's netlist
VDD vccd 0 1.8
BLOAD y 0 I = v(a) * min(1, max(v(y), 0) / 0.2)
x1 a vss vss vccd vccd y sky130_fd_sc_hd__dlygate4sd3_1
.control
xnever a b nosuchcell
.endc
