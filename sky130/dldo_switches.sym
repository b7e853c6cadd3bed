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
L 4 -80 -650 80 -650 {}
L 4 80 -650 80 650 {}
L 4 -80 650 80 650 {}
L 4 -80 -650 -80 650 {}
L 4 -20 -670 -20 -650 {}
L 4 20 -670 20 -650 {}
L 4 -100 -630 -80 -630 {}
L 4 -100 -610 -80 -610 {}
L 4 -100 -590 -80 -590 {}
L 4 -100 -570 -80 -570 {}
L 4 -100 -550 -80 -550 {}
L 4 -100 -530 -80 -530 {}
L 4 -100 -510 -80 -510 {}
L 4 -100 -490 -80 -490 {}
L 4 -100 -470 -80 -470 {}
L 4 -100 -450 -80 -450 {}
L 4 -100 -430 -80 -430 {}
L 4 -100 -410 -80 -410 {}
L 4 -100 -390 -80 -390 {}
L 4 -100 -370 -80 -370 {}
L 4 -100 -350 -80 -350 {}
L 4 -100 -330 -80 -330 {}
L 4 -100 -310 -80 -310 {}
L 4 -100 -290 -80 -290 {}
L 4 -100 -270 -80 -270 {}
L 4 -100 -250 -80 -250 {}
L 4 -100 -230 -80 -230 {}
L 4 -100 -210 -80 -210 {}
L 4 -100 -190 -80 -190 {}
L 4 -100 -170 -80 -170 {}
L 4 -100 -150 -80 -150 {}
L 4 -100 -130 -80 -130 {}
L 4 -100 -110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 -100 110 -80 110 {}
L 4 -100 130 -80 130 {}
L 4 -100 150 -80 150 {}
L 4 -100 170 -80 170 {}
L 4 -100 190 -80 190 {}
L 4 -100 210 -80 210 {}
L 4 -100 230 -80 230 {}
L 4 -100 250 -80 250 {}
L 4 -100 270 -80 270 {}
L 4 -100 290 -80 290 {}
L 4 -100 310 -80 310 {}
L 4 -100 330 -80 330 {}
L 4 -100 350 -80 350 {}
L 4 -100 370 -80 370 {}
L 4 -100 390 -80 390 {}
L 4 -100 410 -80 410 {}
L 4 -100 430 -80 430 {}
L 4 -100 450 -80 450 {}
L 4 -100 470 -80 470 {}
L 4 -100 490 -80 490 {}
L 4 -100 510 -80 510 {}
L 4 -100 530 -80 530 {}
L 4 -100 550 -80 550 {}
L 4 -100 570 -80 570 {}
L 4 -100 590 -80 590 {}
L 4 -100 610 -80 610 {}
L 4 -100 630 -80 630 {}
B 5 -22.5 -672.5 -17.5 -667.5 {name=vin dir=inout}
B 5 17.5 -672.5 22.5 -667.5 {name=vout dir=inout}
B 5 -102.5 -632.5 -97.5 -627.5 {name=gate0 dir=in}
B 5 -102.5 -612.5 -97.5 -607.5 {name=gate1 dir=in}
B 5 -102.5 -592.5 -97.5 -587.5 {name=gate2 dir=in}
B 5 -102.5 -572.5 -97.5 -567.5 {name=gate3 dir=in}
B 5 -102.5 -552.5 -97.5 -547.5 {name=gate4 dir=in}
B 5 -102.5 -532.5 -97.5 -527.5 {name=gate5 dir=in}
B 5 -102.5 -512.5 -97.5 -507.5 {name=gate6 dir=in}
B 5 -102.5 -492.5 -97.5 -487.5 {name=gate7 dir=in}
B 5 -102.5 -472.5 -97.5 -467.5 {name=gate8 dir=in}
B 5 -102.5 -452.5 -97.5 -447.5 {name=gate9 dir=in}
B 5 -102.5 -432.5 -97.5 -427.5 {name=gate10 dir=in}
B 5 -102.5 -412.5 -97.5 -407.5 {name=gate11 dir=in}
B 5 -102.5 -392.5 -97.5 -387.5 {name=gate12 dir=in}
B 5 -102.5 -372.5 -97.5 -367.5 {name=gate13 dir=in}
B 5 -102.5 -352.5 -97.5 -347.5 {name=gate14 dir=in}
B 5 -102.5 -332.5 -97.5 -327.5 {name=gate15 dir=in}
B 5 -102.5 -312.5 -97.5 -307.5 {name=gate16 dir=in}
B 5 -102.5 -292.5 -97.5 -287.5 {name=gate17 dir=in}
B 5 -102.5 -272.5 -97.5 -267.5 {name=gate18 dir=in}
B 5 -102.5 -252.5 -97.5 -247.5 {name=gate19 dir=in}
B 5 -102.5 -232.5 -97.5 -227.5 {name=gate20 dir=in}
B 5 -102.5 -212.5 -97.5 -207.5 {name=gate21 dir=in}
B 5 -102.5 -192.5 -97.5 -187.5 {name=gate22 dir=in}
B 5 -102.5 -172.5 -97.5 -167.5 {name=gate23 dir=in}
B 5 -102.5 -152.5 -97.5 -147.5 {name=gate24 dir=in}
B 5 -102.5 -132.5 -97.5 -127.5 {name=gate25 dir=in}
B 5 -102.5 -112.5 -97.5 -107.5 {name=gate26 dir=in}
B 5 -102.5 -92.5 -97.5 -87.5 {name=gate27 dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=gate28 dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=gate29 dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=gate30 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=gate31 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=gate32 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=gate33 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=gate34 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=gate35 dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=gate36 dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=gate37 dir=in}
B 5 -102.5 127.5 -97.5 132.5 {name=gate38 dir=in}
B 5 -102.5 147.5 -97.5 152.5 {name=gate39 dir=in}
B 5 -102.5 167.5 -97.5 172.5 {name=gate40 dir=in}
B 5 -102.5 187.5 -97.5 192.5 {name=gate41 dir=in}
B 5 -102.5 207.5 -97.5 212.5 {name=gate42 dir=in}
B 5 -102.5 227.5 -97.5 232.5 {name=gate43 dir=in}
B 5 -102.5 247.5 -97.5 252.5 {name=gate44 dir=in}
B 5 -102.5 267.5 -97.5 272.5 {name=gate45 dir=in}
B 5 -102.5 287.5 -97.5 292.5 {name=gate46 dir=in}
B 5 -102.5 307.5 -97.5 312.5 {name=gate47 dir=in}
B 5 -102.5 327.5 -97.5 332.5 {name=gate48 dir=in}
B 5 -102.5 347.5 -97.5 352.5 {name=gate49 dir=in}
B 5 -102.5 367.5 -97.5 372.5 {name=gate50 dir=in}
B 5 -102.5 387.5 -97.5 392.5 {name=gate51 dir=in}
B 5 -102.5 407.5 -97.5 412.5 {name=gate52 dir=in}
B 5 -102.5 427.5 -97.5 432.5 {name=gate53 dir=in}
B 5 -102.5 447.5 -97.5 452.5 {name=gate54 dir=in}
B 5 -102.5 467.5 -97.5 472.5 {name=gate55 dir=in}
B 5 -102.5 487.5 -97.5 492.5 {name=gate56 dir=in}
B 5 -102.5 507.5 -97.5 512.5 {name=gate57 dir=in}
B 5 -102.5 527.5 -97.5 532.5 {name=gate58 dir=in}
B 5 -102.5 547.5 -97.5 552.5 {name=gate59 dir=in}
B 5 -102.5 567.5 -97.5 572.5 {name=gate60 dir=in}
B 5 -102.5 587.5 -97.5 592.5 {name=gate61 dir=in}
B 5 -102.5 607.5 -97.5 612.5 {name=gate62 dir=in}
B 5 -102.5 627.5 -97.5 632.5 {name=gate63 dir=in}
T {vin} -28 -647 0 0 0.2 0.2 {}
T {vout} 12 -647 0 0 0.2 0.2 {}
T {gate0} -75 -636 0 0 0.2 0.2 {}
T {gate1} -75 -616 0 0 0.2 0.2 {}
T {gate2} -75 -596 0 0 0.2 0.2 {}
T {gate3} -75 -576 0 0 0.2 0.2 {}
T {gate4} -75 -556 0 0 0.2 0.2 {}
T {gate5} -75 -536 0 0 0.2 0.2 {}
T {gate6} -75 -516 0 0 0.2 0.2 {}
T {gate7} -75 -496 0 0 0.2 0.2 {}
T {gate8} -75 -476 0 0 0.2 0.2 {}
T {gate9} -75 -456 0 0 0.2 0.2 {}
T {gate10} -75 -436 0 0 0.2 0.2 {}
T {gate11} -75 -416 0 0 0.2 0.2 {}
T {gate12} -75 -396 0 0 0.2 0.2 {}
T {gate13} -75 -376 0 0 0.2 0.2 {}
T {gate14} -75 -356 0 0 0.2 0.2 {}
T {gate15} -75 -336 0 0 0.2 0.2 {}
T {gate16} -75 -316 0 0 0.2 0.2 {}
T {gate17} -75 -296 0 0 0.2 0.2 {}
T {gate18} -75 -276 0 0 0.2 0.2 {}
T {gate19} -75 -256 0 0 0.2 0.2 {}
T {gate20} -75 -236 0 0 0.2 0.2 {}
T {gate21} -75 -216 0 0 0.2 0.2 {}
T {gate22} -75 -196 0 0 0.2 0.2 {}
T {gate23} -75 -176 0 0 0.2 0.2 {}
T {gate24} -75 -156 0 0 0.2 0.2 {}
T {gate25} -75 -136 0 0 0.2 0.2 {}
T {gate26} -75 -116 0 0 0.2 0.2 {}
T {gate27} -75 -96 0 0 0.2 0.2 {}
T {gate28} -75 -76 0 0 0.2 0.2 {}
T {gate29} -75 -56 0 0 0.2 0.2 {}
T {gate30} -75 -36 0 0 0.2 0.2 {}
T {gate31} -75 -16 0 0 0.2 0.2 {}
T {gate32} -75 4 0 0 0.2 0.2 {}
T {gate33} -75 24 0 0 0.2 0.2 {}
T {gate34} -75 44 0 0 0.2 0.2 {}
T {gate35} -75 64 0 0 0.2 0.2 {}
T {gate36} -75 84 0 0 0.2 0.2 {}
T {gate37} -75 104 0 0 0.2 0.2 {}
T {gate38} -75 124 0 0 0.2 0.2 {}
T {gate39} -75 144 0 0 0.2 0.2 {}
T {gate40} -75 164 0 0 0.2 0.2 {}
T {gate41} -75 184 0 0 0.2 0.2 {}
T {gate42} -75 204 0 0 0.2 0.2 {}
T {gate43} -75 224 0 0 0.2 0.2 {}
T {gate44} -75 244 0 0 0.2 0.2 {}
T {gate45} -75 264 0 0 0.2 0.2 {}
T {gate46} -75 284 0 0 0.2 0.2 {}
T {gate47} -75 304 0 0 0.2 0.2 {}
T {gate48} -75 324 0 0 0.2 0.2 {}
T {gate49} -75 344 0 0 0.2 0.2 {}
T {gate50} -75 364 0 0 0.2 0.2 {}
T {gate51} -75 384 0 0 0.2 0.2 {}
T {gate52} -75 404 0 0 0.2 0.2 {}
T {gate53} -75 424 0 0 0.2 0.2 {}
T {gate54} -75 444 0 0 0.2 0.2 {}
T {gate55} -75 464 0 0 0.2 0.2 {}
T {gate56} -75 484 0 0 0.2 0.2 {}
T {gate57} -75 504 0 0 0.2 0.2 {}
T {gate58} -75 524 0 0 0.2 0.2 {}
T {gate59} -75 544 0 0 0.2 0.2 {}
T {gate60} -75 564 0 0 0.2 0.2 {}
T {gate61} -75 584 0 0 0.2 0.2 {}
T {gate62} -75 604 0 0 0.2 0.2 {}
T {gate63} -75 624 0 0 0.2 0.2 {}
T {@symname} -80 675 0 0 0.25 0.25 {}
T {@name} -80 -690 0 0 0.25 0.25 {}
