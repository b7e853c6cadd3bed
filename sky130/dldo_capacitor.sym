v {xschem version=3.4.7 file_version=1.2
* Written by hakdropsizer views from dldo_sky130.tcl
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
default_schematic=ignore
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 80 -10 80 10 {}
L 4 -80 10 80 10 {}
L 4 -80 -10 -80 10 {}
L 4 0 -30 0 -10 {}
L 4 0 10 0 30 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=vout dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=vss dir=inout}
T {vout} -8 -7 0 0 0.2 0.2 {}
T {vss} -8 -5 0 0 0.2 0.2 {}
T {@symname} -80 35 0 0 0.25 0.25 {}
T {@name} -80 -50 0 0 0.25 0.25 {}
