v {xschem version=3.4.7 file_version=1.2
* The symbol of dldo with a pin vbias added, which has no description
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
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 0 100 0 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vin dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=vccd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vref dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vout dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=rst_n dir=in}
B 5 97.5 17.5 102.5 22.5 {name=vbias dir=in}
T {vin} -28 -37 0 0 0.2 0.2 {}
T {vccd} 12 -37 0 0 0.2 0.2 {}
T {vss} -8 25 0 0 0.2 0.2 {}
T {vref} -75 -26 0 0 0.2 0.2 {}
T {vout} 75 -6 0 1 0.2 0.2 {}
T {clk} -75 -6 0 0 0.2 0.2 {}
T {rst_n} -75 14 0 0 0.2 0.2 {}
T {@symname} -80 65 0 0 0.25 0.25 {}
T {@name} -80 -80 0 0 0.25 0.25 {}
