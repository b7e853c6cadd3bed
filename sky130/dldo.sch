v {xschem version=3.4.7 file_version=1.2
* Written by hakdropsizer views from dldo_sky130.tcl
}
G {}
K {}
V {}
S {}
E {}
T {dldo} 0 -120 0 0 0.6 0.6 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vccd}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=vref}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=vout}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=clk}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=rst_n}
C {dldo_comparator.sym} 200 0 0 0 {name=xcomparator}
C {devices/lab_pin.sym} 100 -20 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 100 0 0 0 {name=l2 lab=vref}
C {devices/lab_pin.sym} 100 20 0 0 {name=l3 lab=vout}
C {devices/lab_pin.sym} 300 -10 0 1 {name=l4 lab=outp}
C {devices/lab_pin.sym} 300 10 0 1 {name=l5 lab=outn}
C {devices/lab_pin.sym} 200 -60 0 1 {name=l6 lab=vccd}
C {devices/lab_pin.sym} 200 60 0 1 {name=l7 lab=vss}
C {dldo_controller.sym} 700 0 0 0 {name=xcontroller}
C {devices/lab_pin.sym} 600 -20 0 0 {name=l8 lab=outp}
C {devices/lab_pin.sym} 600 0 0 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} 600 20 0 0 {name=l10 lab=rst_n}
C {devices/lab_pin.sym} 700 -670 0 1 {name=l11 lab=vccd}
C {devices/lab_pin.sym} 700 670 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 800 -630 0 1 {name=l13 lab=gate0}
C {devices/lab_pin.sym} 800 -610 0 1 {name=l14 lab=gate1}
C {devices/lab_pin.sym} 800 -590 0 1 {name=l15 lab=gate2}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l16 lab=gate3}
C {devices/lab_pin.sym} 800 -550 0 1 {name=l17 lab=gate4}
C {devices/lab_pin.sym} 800 -530 0 1 {name=l18 lab=gate5}
C {devices/lab_pin.sym} 800 -510 0 1 {name=l19 lab=gate6}
C {devices/lab_pin.sym} 800 -490 0 1 {name=l20 lab=gate7}
C {devices/lab_pin.sym} 800 -470 0 1 {name=l21 lab=gate8}
C {devices/lab_pin.sym} 800 -450 0 1 {name=l22 lab=gate9}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l23 lab=gate10}
C {devices/lab_pin.sym} 800 -410 0 1 {name=l24 lab=gate11}
C {devices/lab_pin.sym} 800 -390 0 1 {name=l25 lab=gate12}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l26 lab=gate13}
C {devices/lab_pin.sym} 800 -350 0 1 {name=l27 lab=gate14}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l28 lab=gate15}
C {devices/lab_pin.sym} 800 -310 0 1 {name=l29 lab=gate16}
C {devices/lab_pin.sym} 800 -290 0 1 {name=l30 lab=gate17}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l31 lab=gate18}
C {devices/lab_pin.sym} 800 -250 0 1 {name=l32 lab=gate19}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l33 lab=gate20}
C {devices/lab_pin.sym} 800 -210 0 1 {name=l34 lab=gate21}
C {devices/lab_pin.sym} 800 -190 0 1 {name=l35 lab=gate22}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l36 lab=gate23}
C {devices/lab_pin.sym} 800 -150 0 1 {name=l37 lab=gate24}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l38 lab=gate25}
C {devices/lab_pin.sym} 800 -110 0 1 {name=l39 lab=gate26}
C {devices/lab_pin.sym} 800 -90 0 1 {name=l40 lab=gate27}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l41 lab=gate28}
C {devices/lab_pin.sym} 800 -50 0 1 {name=l42 lab=gate29}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l43 lab=gate30}
C {devices/lab_pin.sym} 800 -10 0 1 {name=l44 lab=gate31}
C {devices/lab_pin.sym} 800 10 0 1 {name=l45 lab=gate32}
C {devices/lab_pin.sym} 800 30 0 1 {name=l46 lab=gate33}
C {devices/lab_pin.sym} 800 50 0 1 {name=l47 lab=gate34}
C {devices/lab_pin.sym} 800 70 0 1 {name=l48 lab=gate35}
C {devices/lab_pin.sym} 800 90 0 1 {name=l49 lab=gate36}
C {devices/lab_pin.sym} 800 110 0 1 {name=l50 lab=gate37}
C {devices/lab_pin.sym} 800 130 0 1 {name=l51 lab=gate38}
C {devices/lab_pin.sym} 800 150 0 1 {name=l52 lab=gate39}
C {devices/lab_pin.sym} 800 170 0 1 {name=l53 lab=gate40}
C {devices/lab_pin.sym} 800 190 0 1 {name=l54 lab=gate41}
C {devices/lab_pin.sym} 800 210 0 1 {name=l55 lab=gate42}
C {devices/lab_pin.sym} 800 230 0 1 {name=l56 lab=gate43}
C {devices/lab_pin.sym} 800 250 0 1 {name=l57 lab=gate44}
C {devices/lab_pin.sym} 800 270 0 1 {name=l58 lab=gate45}
C {devices/lab_pin.sym} 800 290 0 1 {name=l59 lab=gate46}
C {devices/lab_pin.sym} 800 310 0 1 {name=l60 lab=gate47}
C {devices/lab_pin.sym} 800 330 0 1 {name=l61 lab=gate48}
C {devices/lab_pin.sym} 800 350 0 1 {name=l62 lab=gate49}
C {devices/lab_pin.sym} 800 370 0 1 {name=l63 lab=gate50}
C {devices/lab_pin.sym} 800 390 0 1 {name=l64 lab=gate51}
C {devices/lab_pin.sym} 800 410 0 1 {name=l65 lab=gate52}
C {devices/lab_pin.sym} 800 430 0 1 {name=l66 lab=gate53}
C {devices/lab_pin.sym} 800 450 0 1 {name=l67 lab=gate54}
C {devices/lab_pin.sym} 800 470 0 1 {name=l68 lab=gate55}
C {devices/lab_pin.sym} 800 490 0 1 {name=l69 lab=gate56}
C {devices/lab_pin.sym} 800 510 0 1 {name=l70 lab=gate57}
C {devices/lab_pin.sym} 800 530 0 1 {name=l71 lab=gate58}
C {devices/lab_pin.sym} 800 550 0 1 {name=l72 lab=gate59}
C {devices/lab_pin.sym} 800 570 0 1 {name=l73 lab=gate60}
C {devices/lab_pin.sym} 800 590 0 1 {name=l74 lab=gate61}
C {devices/lab_pin.sym} 800 610 0 1 {name=l75 lab=gate62}
C {devices/lab_pin.sym} 800 630 0 1 {name=l76 lab=gate63}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=S0 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l77 lab=vout}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l78 lab=gate0}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l79 lab=vin}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l80 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=S1 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l81 lab=vout}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l82 lab=gate1}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l83 lab=vin}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l84 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1720 0 0 0 {name=S2 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 30 0 1 {name=l85 lab=vout}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l86 lab=gate2}
C {devices/lab_pin.sym} 1740 -30 0 1 {name=l87 lab=vin}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l88 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=S3 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l89 lab=vout}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l90 lab=gate3}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l91 lab=vin}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l92 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2040 0 0 0 {name=S4 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 30 0 1 {name=l93 lab=vout}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l94 lab=gate4}
C {devices/lab_pin.sym} 2060 -30 0 1 {name=l95 lab=vin}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l96 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=S5 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l97 lab=vout}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l98 lab=gate5}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l99 lab=vin}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l100 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2360 0 0 0 {name=S6 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 30 0 1 {name=l101 lab=vout}
C {devices/lab_pin.sym} 2340 0 0 0 {name=l102 lab=gate6}
C {devices/lab_pin.sym} 2380 -30 0 1 {name=l103 lab=vin}
C {devices/lab_pin.sym} 2380 0 0 1 {name=l104 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=S7 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l105 lab=vout}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l106 lab=gate7}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l107 lab=vin}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l108 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2680 0 0 0 {name=S8 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 30 0 1 {name=l109 lab=vout}
C {devices/lab_pin.sym} 2660 0 0 0 {name=l110 lab=gate8}
C {devices/lab_pin.sym} 2700 -30 0 1 {name=l111 lab=vin}
C {devices/lab_pin.sym} 2700 0 0 1 {name=l112 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2840 0 0 0 {name=S9 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 30 0 1 {name=l113 lab=vout}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l114 lab=gate9}
C {devices/lab_pin.sym} 2860 -30 0 1 {name=l115 lab=vin}
C {devices/lab_pin.sym} 2860 0 0 1 {name=l116 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=S10 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l117 lab=vout}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l118 lab=gate10}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l119 lab=vin}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l120 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3160 0 0 0 {name=S11 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 30 0 1 {name=l121 lab=vout}
C {devices/lab_pin.sym} 3140 0 0 0 {name=l122 lab=gate11}
C {devices/lab_pin.sym} 3180 -30 0 1 {name=l123 lab=vin}
C {devices/lab_pin.sym} 3180 0 0 1 {name=l124 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3320 0 0 0 {name=S12 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 30 0 1 {name=l125 lab=vout}
C {devices/lab_pin.sym} 3300 0 0 0 {name=l126 lab=gate12}
C {devices/lab_pin.sym} 3340 -30 0 1 {name=l127 lab=vin}
C {devices/lab_pin.sym} 3340 0 0 1 {name=l128 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3480 0 0 0 {name=S13 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 30 0 1 {name=l129 lab=vout}
C {devices/lab_pin.sym} 3460 0 0 0 {name=l130 lab=gate13}
C {devices/lab_pin.sym} 3500 -30 0 1 {name=l131 lab=vin}
C {devices/lab_pin.sym} 3500 0 0 1 {name=l132 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3640 0 0 0 {name=S14 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 30 0 1 {name=l133 lab=vout}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l134 lab=gate14}
C {devices/lab_pin.sym} 3660 -30 0 1 {name=l135 lab=vin}
C {devices/lab_pin.sym} 3660 0 0 1 {name=l136 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=S15 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 30 0 1 {name=l137 lab=vout}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l138 lab=gate15}
C {devices/lab_pin.sym} 3820 -30 0 1 {name=l139 lab=vin}
C {devices/lab_pin.sym} 3820 0 0 1 {name=l140 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=S16 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l141 lab=vout}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l142 lab=gate16}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l143 lab=vin}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l144 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=S17 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l145 lab=vout}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l146 lab=gate17}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l147 lab=vin}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l148 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1720 200 0 0 {name=S18 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 230 0 1 {name=l149 lab=vout}
C {devices/lab_pin.sym} 1700 200 0 0 {name=l150 lab=gate18}
C {devices/lab_pin.sym} 1740 170 0 1 {name=l151 lab=vin}
C {devices/lab_pin.sym} 1740 200 0 1 {name=l152 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1880 200 0 0 {name=S19 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l153 lab=vout}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l154 lab=gate19}
C {devices/lab_pin.sym} 1900 170 0 1 {name=l155 lab=vin}
C {devices/lab_pin.sym} 1900 200 0 1 {name=l156 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2040 200 0 0 {name=S20 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 230 0 1 {name=l157 lab=vout}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l158 lab=gate20}
C {devices/lab_pin.sym} 2060 170 0 1 {name=l159 lab=vin}
C {devices/lab_pin.sym} 2060 200 0 1 {name=l160 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=S21 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l161 lab=vout}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l162 lab=gate21}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l163 lab=vin}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l164 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2360 200 0 0 {name=S22 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 230 0 1 {name=l165 lab=vout}
C {devices/lab_pin.sym} 2340 200 0 0 {name=l166 lab=gate22}
C {devices/lab_pin.sym} 2380 170 0 1 {name=l167 lab=vin}
C {devices/lab_pin.sym} 2380 200 0 1 {name=l168 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2520 200 0 0 {name=S23 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 230 0 1 {name=l169 lab=vout}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l170 lab=gate23}
C {devices/lab_pin.sym} 2540 170 0 1 {name=l171 lab=vin}
C {devices/lab_pin.sym} 2540 200 0 1 {name=l172 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2680 200 0 0 {name=S24 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 230 0 1 {name=l173 lab=vout}
C {devices/lab_pin.sym} 2660 200 0 0 {name=l174 lab=gate24}
C {devices/lab_pin.sym} 2700 170 0 1 {name=l175 lab=vin}
C {devices/lab_pin.sym} 2700 200 0 1 {name=l176 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2840 200 0 0 {name=S25 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 230 0 1 {name=l177 lab=vout}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l178 lab=gate25}
C {devices/lab_pin.sym} 2860 170 0 1 {name=l179 lab=vin}
C {devices/lab_pin.sym} 2860 200 0 1 {name=l180 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=S26 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l181 lab=vout}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l182 lab=gate26}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l183 lab=vin}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l184 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3160 200 0 0 {name=S27 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 230 0 1 {name=l185 lab=vout}
C {devices/lab_pin.sym} 3140 200 0 0 {name=l186 lab=gate27}
C {devices/lab_pin.sym} 3180 170 0 1 {name=l187 lab=vin}
C {devices/lab_pin.sym} 3180 200 0 1 {name=l188 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3320 200 0 0 {name=S28 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 230 0 1 {name=l189 lab=vout}
C {devices/lab_pin.sym} 3300 200 0 0 {name=l190 lab=gate28}
C {devices/lab_pin.sym} 3340 170 0 1 {name=l191 lab=vin}
C {devices/lab_pin.sym} 3340 200 0 1 {name=l192 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3480 200 0 0 {name=S29 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 230 0 1 {name=l193 lab=vout}
C {devices/lab_pin.sym} 3460 200 0 0 {name=l194 lab=gate29}
C {devices/lab_pin.sym} 3500 170 0 1 {name=l195 lab=vin}
C {devices/lab_pin.sym} 3500 200 0 1 {name=l196 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3640 200 0 0 {name=S30 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 230 0 1 {name=l197 lab=vout}
C {devices/lab_pin.sym} 3620 200 0 0 {name=l198 lab=gate30}
C {devices/lab_pin.sym} 3660 170 0 1 {name=l199 lab=vin}
C {devices/lab_pin.sym} 3660 200 0 1 {name=l200 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3800 200 0 0 {name=S31 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 230 0 1 {name=l201 lab=vout}
C {devices/lab_pin.sym} 3780 200 0 0 {name=l202 lab=gate31}
C {devices/lab_pin.sym} 3820 170 0 1 {name=l203 lab=vin}
C {devices/lab_pin.sym} 3820 200 0 1 {name=l204 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=S32 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l205 lab=vout}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l206 lab=gate32}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l207 lab=vin}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l208 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=S33 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l209 lab=vout}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l210 lab=gate33}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l211 lab=vin}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l212 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1720 400 0 0 {name=S34 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 430 0 1 {name=l213 lab=vout}
C {devices/lab_pin.sym} 1700 400 0 0 {name=l214 lab=gate34}
C {devices/lab_pin.sym} 1740 370 0 1 {name=l215 lab=vin}
C {devices/lab_pin.sym} 1740 400 0 1 {name=l216 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1880 400 0 0 {name=S35 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l217 lab=vout}
C {devices/lab_pin.sym} 1860 400 0 0 {name=l218 lab=gate35}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l219 lab=vin}
C {devices/lab_pin.sym} 1900 400 0 1 {name=l220 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2040 400 0 0 {name=S36 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 430 0 1 {name=l221 lab=vout}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l222 lab=gate36}
C {devices/lab_pin.sym} 2060 370 0 1 {name=l223 lab=vin}
C {devices/lab_pin.sym} 2060 400 0 1 {name=l224 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=S37 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l225 lab=vout}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l226 lab=gate37}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l227 lab=vin}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l228 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2360 400 0 0 {name=S38 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 430 0 1 {name=l229 lab=vout}
C {devices/lab_pin.sym} 2340 400 0 0 {name=l230 lab=gate38}
C {devices/lab_pin.sym} 2380 370 0 1 {name=l231 lab=vin}
C {devices/lab_pin.sym} 2380 400 0 1 {name=l232 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2520 400 0 0 {name=S39 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 430 0 1 {name=l233 lab=vout}
C {devices/lab_pin.sym} 2500 400 0 0 {name=l234 lab=gate39}
C {devices/lab_pin.sym} 2540 370 0 1 {name=l235 lab=vin}
C {devices/lab_pin.sym} 2540 400 0 1 {name=l236 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2680 400 0 0 {name=S40 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 430 0 1 {name=l237 lab=vout}
C {devices/lab_pin.sym} 2660 400 0 0 {name=l238 lab=gate40}
C {devices/lab_pin.sym} 2700 370 0 1 {name=l239 lab=vin}
C {devices/lab_pin.sym} 2700 400 0 1 {name=l240 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2840 400 0 0 {name=S41 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 430 0 1 {name=l241 lab=vout}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l242 lab=gate41}
C {devices/lab_pin.sym} 2860 370 0 1 {name=l243 lab=vin}
C {devices/lab_pin.sym} 2860 400 0 1 {name=l244 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=S42 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l245 lab=vout}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l246 lab=gate42}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l247 lab=vin}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l248 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3160 400 0 0 {name=S43 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 430 0 1 {name=l249 lab=vout}
C {devices/lab_pin.sym} 3140 400 0 0 {name=l250 lab=gate43}
C {devices/lab_pin.sym} 3180 370 0 1 {name=l251 lab=vin}
C {devices/lab_pin.sym} 3180 400 0 1 {name=l252 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3320 400 0 0 {name=S44 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 430 0 1 {name=l253 lab=vout}
C {devices/lab_pin.sym} 3300 400 0 0 {name=l254 lab=gate44}
C {devices/lab_pin.sym} 3340 370 0 1 {name=l255 lab=vin}
C {devices/lab_pin.sym} 3340 400 0 1 {name=l256 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3480 400 0 0 {name=S45 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 430 0 1 {name=l257 lab=vout}
C {devices/lab_pin.sym} 3460 400 0 0 {name=l258 lab=gate45}
C {devices/lab_pin.sym} 3500 370 0 1 {name=l259 lab=vin}
C {devices/lab_pin.sym} 3500 400 0 1 {name=l260 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3640 400 0 0 {name=S46 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 430 0 1 {name=l261 lab=vout}
C {devices/lab_pin.sym} 3620 400 0 0 {name=l262 lab=gate46}
C {devices/lab_pin.sym} 3660 370 0 1 {name=l263 lab=vin}
C {devices/lab_pin.sym} 3660 400 0 1 {name=l264 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3800 400 0 0 {name=S47 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 430 0 1 {name=l265 lab=vout}
C {devices/lab_pin.sym} 3780 400 0 0 {name=l266 lab=gate47}
C {devices/lab_pin.sym} 3820 370 0 1 {name=l267 lab=vin}
C {devices/lab_pin.sym} 3820 400 0 1 {name=l268 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=S48 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l269 lab=vout}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l270 lab=gate48}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l271 lab=vin}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l272 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=S49 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l273 lab=vout}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l274 lab=gate49}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l275 lab=vin}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l276 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1720 600 0 0 {name=S50 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 630 0 1 {name=l277 lab=vout}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l278 lab=gate50}
C {devices/lab_pin.sym} 1740 570 0 1 {name=l279 lab=vin}
C {devices/lab_pin.sym} 1740 600 0 1 {name=l280 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1880 600 0 0 {name=S51 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 630 0 1 {name=l281 lab=vout}
C {devices/lab_pin.sym} 1860 600 0 0 {name=l282 lab=gate51}
C {devices/lab_pin.sym} 1900 570 0 1 {name=l283 lab=vin}
C {devices/lab_pin.sym} 1900 600 0 1 {name=l284 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2040 600 0 0 {name=S52 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 630 0 1 {name=l285 lab=vout}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l286 lab=gate52}
C {devices/lab_pin.sym} 2060 570 0 1 {name=l287 lab=vin}
C {devices/lab_pin.sym} 2060 600 0 1 {name=l288 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2200 600 0 0 {name=S53 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l289 lab=vout}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l290 lab=gate53}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l291 lab=vin}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l292 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2360 600 0 0 {name=S54 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 630 0 1 {name=l293 lab=vout}
C {devices/lab_pin.sym} 2340 600 0 0 {name=l294 lab=gate54}
C {devices/lab_pin.sym} 2380 570 0 1 {name=l295 lab=vin}
C {devices/lab_pin.sym} 2380 600 0 1 {name=l296 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2520 600 0 0 {name=S55 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 630 0 1 {name=l297 lab=vout}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l298 lab=gate55}
C {devices/lab_pin.sym} 2540 570 0 1 {name=l299 lab=vin}
C {devices/lab_pin.sym} 2540 600 0 1 {name=l300 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2680 600 0 0 {name=S56 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 630 0 1 {name=l301 lab=vout}
C {devices/lab_pin.sym} 2660 600 0 0 {name=l302 lab=gate56}
C {devices/lab_pin.sym} 2700 570 0 1 {name=l303 lab=vin}
C {devices/lab_pin.sym} 2700 600 0 1 {name=l304 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2840 600 0 0 {name=S57 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 630 0 1 {name=l305 lab=vout}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l306 lab=gate57}
C {devices/lab_pin.sym} 2860 570 0 1 {name=l307 lab=vin}
C {devices/lab_pin.sym} 2860 600 0 1 {name=l308 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=S58 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 630 0 1 {name=l309 lab=vout}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l310 lab=gate58}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l311 lab=vin}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l312 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3160 600 0 0 {name=S59 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 630 0 1 {name=l313 lab=vout}
C {devices/lab_pin.sym} 3140 600 0 0 {name=l314 lab=gate59}
C {devices/lab_pin.sym} 3180 570 0 1 {name=l315 lab=vin}
C {devices/lab_pin.sym} 3180 600 0 1 {name=l316 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3320 600 0 0 {name=S60 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 630 0 1 {name=l317 lab=vout}
C {devices/lab_pin.sym} 3300 600 0 0 {name=l318 lab=gate60}
C {devices/lab_pin.sym} 3340 570 0 1 {name=l319 lab=vin}
C {devices/lab_pin.sym} 3340 600 0 1 {name=l320 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3480 600 0 0 {name=S61 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 630 0 1 {name=l321 lab=vout}
C {devices/lab_pin.sym} 3460 600 0 0 {name=l322 lab=gate61}
C {devices/lab_pin.sym} 3500 570 0 1 {name=l323 lab=vin}
C {devices/lab_pin.sym} 3500 600 0 1 {name=l324 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3640 600 0 0 {name=S62 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 630 0 1 {name=l325 lab=vout}
C {devices/lab_pin.sym} 3620 600 0 0 {name=l326 lab=gate62}
C {devices/lab_pin.sym} 3660 570 0 1 {name=l327 lab=vin}
C {devices/lab_pin.sym} 3660 600 0 1 {name=l328 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3800 600 0 0 {name=S63 W=1.300 L=0.800 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 630 0 1 {name=l329 lab=vout}
C {devices/lab_pin.sym} 3780 600 0 0 {name=l330 lab=gate63}
C {devices/lab_pin.sym} 3820 570 0 1 {name=l331 lab=vin}
C {devices/lab_pin.sym} 3820 600 0 1 {name=l332 lab=vin}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1000 0 0 {name=C0 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 970 0 1 {name=l333 lab=vout}
C {devices/lab_pin.sym} 1400 1030 0 1 {name=l334 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1000 0 0 {name=C1 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 970 0 1 {name=l335 lab=vout}
C {devices/lab_pin.sym} 1560 1030 0 1 {name=l336 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 1000 0 0 {name=C2 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 970 0 1 {name=l337 lab=vout}
C {devices/lab_pin.sym} 1720 1030 0 1 {name=l338 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1000 0 0 {name=C3 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 970 0 1 {name=l339 lab=vout}
C {devices/lab_pin.sym} 1880 1030 0 1 {name=l340 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 1000 0 0 {name=C4 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 970 0 1 {name=l341 lab=vout}
C {devices/lab_pin.sym} 2040 1030 0 1 {name=l342 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1000 0 0 {name=C5 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 970 0 1 {name=l343 lab=vout}
C {devices/lab_pin.sym} 2200 1030 0 1 {name=l344 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 1000 0 0 {name=C6 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 970 0 1 {name=l345 lab=vout}
C {devices/lab_pin.sym} 2360 1030 0 1 {name=l346 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1000 0 0 {name=C7 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 970 0 1 {name=l347 lab=vout}
C {devices/lab_pin.sym} 2520 1030 0 1 {name=l348 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 1000 0 0 {name=C8 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2680 970 0 1 {name=l349 lab=vout}
C {devices/lab_pin.sym} 2680 1030 0 1 {name=l350 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 1000 0 0 {name=C9 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2840 970 0 1 {name=l351 lab=vout}
C {devices/lab_pin.sym} 2840 1030 0 1 {name=l352 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1000 0 0 {name=C10 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 970 0 1 {name=l353 lab=vout}
C {devices/lab_pin.sym} 3000 1030 0 1 {name=l354 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 1000 0 0 {name=C11 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3160 970 0 1 {name=l355 lab=vout}
C {devices/lab_pin.sym} 3160 1030 0 1 {name=l356 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 1000 0 0 {name=C12 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3320 970 0 1 {name=l357 lab=vout}
C {devices/lab_pin.sym} 3320 1030 0 1 {name=l358 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 1000 0 0 {name=C13 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3480 970 0 1 {name=l359 lab=vout}
C {devices/lab_pin.sym} 3480 1030 0 1 {name=l360 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 1000 0 0 {name=C14 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3640 970 0 1 {name=l361 lab=vout}
C {devices/lab_pin.sym} 3640 1030 0 1 {name=l362 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 1000 0 0 {name=C15 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 970 0 1 {name=l363 lab=vout}
C {devices/lab_pin.sym} 3800 1030 0 1 {name=l364 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1200 0 0 {name=C16 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1170 0 1 {name=l365 lab=vout}
C {devices/lab_pin.sym} 1400 1230 0 1 {name=l366 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1200 0 0 {name=C17 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1170 0 1 {name=l367 lab=vout}
C {devices/lab_pin.sym} 1560 1230 0 1 {name=l368 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 1200 0 0 {name=C18 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1170 0 1 {name=l369 lab=vout}
C {devices/lab_pin.sym} 1720 1230 0 1 {name=l370 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1200 0 0 {name=C19 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1170 0 1 {name=l371 lab=vout}
C {devices/lab_pin.sym} 1880 1230 0 1 {name=l372 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 1200 0 0 {name=C20 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1170 0 1 {name=l373 lab=vout}
C {devices/lab_pin.sym} 2040 1230 0 1 {name=l374 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1200 0 0 {name=C21 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1170 0 1 {name=l375 lab=vout}
C {devices/lab_pin.sym} 2200 1230 0 1 {name=l376 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 1200 0 0 {name=C22 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1170 0 1 {name=l377 lab=vout}
C {devices/lab_pin.sym} 2360 1230 0 1 {name=l378 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1200 0 0 {name=C23 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1170 0 1 {name=l379 lab=vout}
C {devices/lab_pin.sym} 2520 1230 0 1 {name=l380 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 1200 0 0 {name=C24 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2680 1170 0 1 {name=l381 lab=vout}
C {devices/lab_pin.sym} 2680 1230 0 1 {name=l382 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 1200 0 0 {name=C25 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2840 1170 0 1 {name=l383 lab=vout}
C {devices/lab_pin.sym} 2840 1230 0 1 {name=l384 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1200 0 0 {name=C26 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1170 0 1 {name=l385 lab=vout}
C {devices/lab_pin.sym} 3000 1230 0 1 {name=l386 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 1200 0 0 {name=C27 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3160 1170 0 1 {name=l387 lab=vout}
C {devices/lab_pin.sym} 3160 1230 0 1 {name=l388 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 1200 0 0 {name=C28 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3320 1170 0 1 {name=l389 lab=vout}
C {devices/lab_pin.sym} 3320 1230 0 1 {name=l390 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 1200 0 0 {name=C29 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3480 1170 0 1 {name=l391 lab=vout}
C {devices/lab_pin.sym} 3480 1230 0 1 {name=l392 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 1200 0 0 {name=C30 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3640 1170 0 1 {name=l393 lab=vout}
C {devices/lab_pin.sym} 3640 1230 0 1 {name=l394 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 1200 0 0 {name=C31 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 1170 0 1 {name=l395 lab=vout}
C {devices/lab_pin.sym} 3800 1230 0 1 {name=l396 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1400 0 0 {name=C32 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1370 0 1 {name=l397 lab=vout}
C {devices/lab_pin.sym} 1400 1430 0 1 {name=l398 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1400 0 0 {name=C33 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1370 0 1 {name=l399 lab=vout}
C {devices/lab_pin.sym} 1560 1430 0 1 {name=l400 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 1400 0 0 {name=C34 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1370 0 1 {name=l401 lab=vout}
C {devices/lab_pin.sym} 1720 1430 0 1 {name=l402 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1400 0 0 {name=C35 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1370 0 1 {name=l403 lab=vout}
C {devices/lab_pin.sym} 1880 1430 0 1 {name=l404 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 1400 0 0 {name=C36 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1370 0 1 {name=l405 lab=vout}
C {devices/lab_pin.sym} 2040 1430 0 1 {name=l406 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1400 0 0 {name=C37 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1370 0 1 {name=l407 lab=vout}
C {devices/lab_pin.sym} 2200 1430 0 1 {name=l408 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 1400 0 0 {name=C38 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1370 0 1 {name=l409 lab=vout}
C {devices/lab_pin.sym} 2360 1430 0 1 {name=l410 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1400 0 0 {name=C39 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1370 0 1 {name=l411 lab=vout}
C {devices/lab_pin.sym} 2520 1430 0 1 {name=l412 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 1400 0 0 {name=C40 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2680 1370 0 1 {name=l413 lab=vout}
C {devices/lab_pin.sym} 2680 1430 0 1 {name=l414 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 1400 0 0 {name=C41 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2840 1370 0 1 {name=l415 lab=vout}
C {devices/lab_pin.sym} 2840 1430 0 1 {name=l416 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1400 0 0 {name=C42 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1370 0 1 {name=l417 lab=vout}
C {devices/lab_pin.sym} 3000 1430 0 1 {name=l418 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 1400 0 0 {name=C43 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3160 1370 0 1 {name=l419 lab=vout}
C {devices/lab_pin.sym} 3160 1430 0 1 {name=l420 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 1400 0 0 {name=C44 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3320 1370 0 1 {name=l421 lab=vout}
C {devices/lab_pin.sym} 3320 1430 0 1 {name=l422 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 1400 0 0 {name=C45 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3480 1370 0 1 {name=l423 lab=vout}
C {devices/lab_pin.sym} 3480 1430 0 1 {name=l424 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 1400 0 0 {name=C46 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3640 1370 0 1 {name=l425 lab=vout}
C {devices/lab_pin.sym} 3640 1430 0 1 {name=l426 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 1400 0 0 {name=C47 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 1370 0 1 {name=l427 lab=vout}
C {devices/lab_pin.sym} 3800 1430 0 1 {name=l428 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1600 0 0 {name=C48 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1570 0 1 {name=l429 lab=vout}
C {devices/lab_pin.sym} 1400 1630 0 1 {name=l430 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1600 0 0 {name=C49 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1570 0 1 {name=l431 lab=vout}
C {devices/lab_pin.sym} 1560 1630 0 1 {name=l432 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 1600 0 0 {name=C50 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1570 0 1 {name=l433 lab=vout}
C {devices/lab_pin.sym} 1720 1630 0 1 {name=l434 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1600 0 0 {name=C51 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1570 0 1 {name=l435 lab=vout}
C {devices/lab_pin.sym} 1880 1630 0 1 {name=l436 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 1600 0 0 {name=C52 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1570 0 1 {name=l437 lab=vout}
C {devices/lab_pin.sym} 2040 1630 0 1 {name=l438 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1600 0 0 {name=C53 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1570 0 1 {name=l439 lab=vout}
C {devices/lab_pin.sym} 2200 1630 0 1 {name=l440 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 1600 0 0 {name=C54 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1570 0 1 {name=l441 lab=vout}
C {devices/lab_pin.sym} 2360 1630 0 1 {name=l442 lab=vss}
