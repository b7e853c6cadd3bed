* One sound size: nfet_01v8 of W 0.42 um and L 0.15 um, its parameters on a continuation line
.subckt sound a y vss
XN1 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15
+ W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' m=1
.ends
