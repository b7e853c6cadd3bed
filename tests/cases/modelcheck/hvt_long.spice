* The pfet_01v8_hvt of W 0.42 um and L 0.5 um, as the kit's dlygate4sd3_1 holds it
.subckt hvt_long a y vccd vss
X1 y a vccd vccd sky130_fd_pr__pfet_01v8_hvt w=420000u l=500000u
X2 y a vss vss sky130_fd_pr__nfet_01v8 w=420000u l=500000u
.ends
