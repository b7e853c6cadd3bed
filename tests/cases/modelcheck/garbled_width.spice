* A width that is no number
.subckt garbled a y vss
XN1 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.4x2
.ends
