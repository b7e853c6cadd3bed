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
C {dldo_switches.sym} 1200 0 0 0 {name=xswitches}
C {devices/lab_pin.sym} 1180 -670 0 0 {name=l77 lab=vin}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l78 lab=vout}
C {devices/lab_pin.sym} 1100 -630 0 0 {name=l79 lab=gate0}
C {devices/lab_pin.sym} 1100 -610 0 0 {name=l80 lab=gate1}
C {devices/lab_pin.sym} 1100 -590 0 0 {name=l81 lab=gate2}
C {devices/lab_pin.sym} 1100 -570 0 0 {name=l82 lab=gate3}
C {devices/lab_pin.sym} 1100 -550 0 0 {name=l83 lab=gate4}
C {devices/lab_pin.sym} 1100 -530 0 0 {name=l84 lab=gate5}
C {devices/lab_pin.sym} 1100 -510 0 0 {name=l85 lab=gate6}
C {devices/lab_pin.sym} 1100 -490 0 0 {name=l86 lab=gate7}
C {devices/lab_pin.sym} 1100 -470 0 0 {name=l87 lab=gate8}
C {devices/lab_pin.sym} 1100 -450 0 0 {name=l88 lab=gate9}
C {devices/lab_pin.sym} 1100 -430 0 0 {name=l89 lab=gate10}
C {devices/lab_pin.sym} 1100 -410 0 0 {name=l90 lab=gate11}
C {devices/lab_pin.sym} 1100 -390 0 0 {name=l91 lab=gate12}
C {devices/lab_pin.sym} 1100 -370 0 0 {name=l92 lab=gate13}
C {devices/lab_pin.sym} 1100 -350 0 0 {name=l93 lab=gate14}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l94 lab=gate15}
C {devices/lab_pin.sym} 1100 -310 0 0 {name=l95 lab=gate16}
C {devices/lab_pin.sym} 1100 -290 0 0 {name=l96 lab=gate17}
C {devices/lab_pin.sym} 1100 -270 0 0 {name=l97 lab=gate18}
C {devices/lab_pin.sym} 1100 -250 0 0 {name=l98 lab=gate19}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l99 lab=gate20}
C {devices/lab_pin.sym} 1100 -210 0 0 {name=l100 lab=gate21}
C {devices/lab_pin.sym} 1100 -190 0 0 {name=l101 lab=gate22}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l102 lab=gate23}
C {devices/lab_pin.sym} 1100 -150 0 0 {name=l103 lab=gate24}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=l104 lab=gate25}
C {devices/lab_pin.sym} 1100 -110 0 0 {name=l105 lab=gate26}
C {devices/lab_pin.sym} 1100 -90 0 0 {name=l106 lab=gate27}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=l107 lab=gate28}
C {devices/lab_pin.sym} 1100 -50 0 0 {name=l108 lab=gate29}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l109 lab=gate30}
C {devices/lab_pin.sym} 1100 -10 0 0 {name=l110 lab=gate31}
C {devices/lab_pin.sym} 1100 10 0 0 {name=l111 lab=gate32}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l112 lab=gate33}
C {devices/lab_pin.sym} 1100 50 0 0 {name=l113 lab=gate34}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l114 lab=gate35}
C {devices/lab_pin.sym} 1100 90 0 0 {name=l115 lab=gate36}
C {devices/lab_pin.sym} 1100 110 0 0 {name=l116 lab=gate37}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l117 lab=gate38}
C {devices/lab_pin.sym} 1100 150 0 0 {name=l118 lab=gate39}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l119 lab=gate40}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l120 lab=gate41}
C {devices/lab_pin.sym} 1100 210 0 0 {name=l121 lab=gate42}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l122 lab=gate43}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l123 lab=gate44}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l124 lab=gate45}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l125 lab=gate46}
C {devices/lab_pin.sym} 1100 310 0 0 {name=l126 lab=gate47}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l127 lab=gate48}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l128 lab=gate49}
C {devices/lab_pin.sym} 1100 370 0 0 {name=l129 lab=gate50}
C {devices/lab_pin.sym} 1100 390 0 0 {name=l130 lab=gate51}
C {devices/lab_pin.sym} 1100 410 0 0 {name=l131 lab=gate52}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l132 lab=gate53}
C {devices/lab_pin.sym} 1100 450 0 0 {name=l133 lab=gate54}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l134 lab=gate55}
C {devices/lab_pin.sym} 1100 490 0 0 {name=l135 lab=gate56}
C {devices/lab_pin.sym} 1100 510 0 0 {name=l136 lab=gate57}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l137 lab=gate58}
C {devices/lab_pin.sym} 1100 550 0 0 {name=l138 lab=gate59}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l139 lab=gate60}
C {devices/lab_pin.sym} 1100 590 0 0 {name=l140 lab=gate61}
C {devices/lab_pin.sym} 1100 610 0 0 {name=l141 lab=gate62}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l142 lab=gate63}
C {dldo_capacitor.sym} 1700 0 0 0 {name=xcapacitor}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l143 lab=vout}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l144 lab=vss}
