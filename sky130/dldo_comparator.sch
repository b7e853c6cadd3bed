v {xschem version=3.4.7 file_version=1.2
* Written by hakdropsizer views from dldo_sky130.tcl
}
G {}
K {}
V {}
S {}
E {}
T {dldo_comparator} 0 -80 0 0 0.6 0.6 {}
C {devices/ipin.sym} 60 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 60 40 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} 60 80 0 0 {name=p3 lab=inn}
C {devices/opin.sym} 60 120 0 0 {name=p4 lab=outp}
C {devices/opin.sym} 60 160 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} 60 200 0 0 {name=p6 lab=vccd}
C {devices/iopin.sym} 60 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=A1 W=11.28 L=0.500 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 1 {name=l1 lab=intp}
C {devices/lab_pin.sym} 280 360 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 320 390 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 320 360 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 360 0 0 {name=B1 W=11.28 L=0.500 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 330 0 1 {name=l5 lab=intn}
C {devices/lab_pin.sym} 520 360 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 560 390 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 560 360 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 360 0 0 {name=B2 W=11.28 L=0.500 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 330 0 1 {name=l9 lab=intn}
C {devices/lab_pin.sym} 760 360 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 800 390 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 800 360 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 360 0 0 {name=A2 W=11.28 L=0.500 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 330 0 1 {name=l13 lab=intp}
C {devices/lab_pin.sym} 1000 360 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 1040 390 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1040 360 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 360 0 0 {name=DL W=11.28 L=0.500 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 330 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1240 360 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1280 390 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1280 360 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 360 0 0 {name=DR W=11.28 L=0.500 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1480 360 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 360 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=TAIL W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 280 520 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 320 550 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 520 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 520 0 0 {name=LNP W=2.0 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 490 0 1 {name=l29 lab=latp}
C {devices/lab_pin.sym} 520 520 0 0 {name=l30 lab=latn}
C {devices/lab_pin.sym} 560 550 0 1 {name=l31 lab=intp}
C {devices/lab_pin.sym} 560 520 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 520 0 0 {name=LNN W=2.0 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 490 0 1 {name=l33 lab=latn}
C {devices/lab_pin.sym} 760 520 0 0 {name=l34 lab=latp}
C {devices/lab_pin.sym} 800 550 0 1 {name=l35 lab=intn}
C {devices/lab_pin.sym} 800 520 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=LPP W=2.0 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l37 lab=latp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l38 lab=latn}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l39 lab=vccd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l40 lab=vccd}
C {sky130_fd_pr/pfet_01v8.sym} 540 0 0 0 {name=LPN W=2.0 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 30 0 1 {name=l41 lab=latn}
C {devices/lab_pin.sym} 520 0 0 0 {name=l42 lab=latp}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l43 lab=vccd}
C {devices/lab_pin.sym} 560 0 0 1 {name=l44 lab=vccd}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=PLP W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 1 {name=l45 lab=latp}
C {devices/lab_pin.sym} 760 0 0 0 {name=l46 lab=clk}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l47 lab=vccd}
C {devices/lab_pin.sym} 800 0 0 1 {name=l48 lab=vccd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=PLN W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l49 lab=latn}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l51 lab=vccd}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l52 lab=vccd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=PIP W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l53 lab=intp}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l54 lab=clk}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l55 lab=vccd}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l56 lab=vccd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=PIN W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l57 lab=intn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l58 lab=clk}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l59 lab=vccd}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l60 lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 520 0 0 {name=INPN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 490 0 1 {name=l61 lab=outp}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l62 lab=latp}
C {devices/lab_pin.sym} 1040 550 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1040 520 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 160 0 0 {name=INPP W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 190 0 1 {name=l65 lab=outp}
C {devices/lab_pin.sym} 280 160 0 0 {name=l66 lab=latp}
C {devices/lab_pin.sym} 320 130 0 1 {name=l67 lab=vccd}
C {devices/lab_pin.sym} 320 160 0 1 {name=l68 lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=INNN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l69 lab=outn}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l70 lab=latn}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 160 0 0 {name=INNP W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 190 0 1 {name=l73 lab=outn}
C {devices/lab_pin.sym} 520 160 0 0 {name=l74 lab=latn}
C {devices/lab_pin.sym} 560 130 0 1 {name=l75 lab=vccd}
C {devices/lab_pin.sym} 560 160 0 1 {name=l76 lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=CIP W=2.0 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l78 lab=intp}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 680 0 0 {name=CIN W=2.0 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 650 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 280 680 0 0 {name=l82 lab=intn}
C {devices/lab_pin.sym} 320 710 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 320 680 0 1 {name=l84 lab=vss}
