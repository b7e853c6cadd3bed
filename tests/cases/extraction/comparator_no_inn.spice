* a comparator without a device on inn
.subckt dldo_comparator clk inp inn outp outn vccd vss
XA1 intp inp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=11.28 nf=1
.ends
