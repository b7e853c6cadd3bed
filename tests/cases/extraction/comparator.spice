* a comparator's input pair: inn drives intn from tail, inp drives intp
.subckt dldo_comparator clk inp inn outp outn vccd vss
XB1 intn inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=11.28 nf=1
XB2 intn inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=11.28 nf=1
XA1 intp inp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=11.28 nf=1
.ends
