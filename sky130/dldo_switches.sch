v {xschem version=3.4.7 file_version=1.2
* Written by hakdropsizer views from dldo_sky130.tcl
}
G {}
K {}
V {}
S {}
E {}
T {dldo_switches} 0 -120 0 0 0.6 0.6 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vout}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=gate0}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=gate1}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=gate2}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=gate3}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=gate4}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=gate5}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=gate6}
C {devices/ipin.sym} -200 360 0 0 {name=p10 lab=gate7}
C {devices/ipin.sym} -200 400 0 0 {name=p11 lab=gate8}
C {devices/ipin.sym} -200 440 0 0 {name=p12 lab=gate9}
C {devices/ipin.sym} -200 480 0 0 {name=p13 lab=gate10}
C {devices/ipin.sym} -200 520 0 0 {name=p14 lab=gate11}
C {devices/ipin.sym} -200 560 0 0 {name=p15 lab=gate12}
C {devices/ipin.sym} -200 600 0 0 {name=p16 lab=gate13}
C {devices/ipin.sym} -200 640 0 0 {name=p17 lab=gate14}
C {devices/ipin.sym} -200 680 0 0 {name=p18 lab=gate15}
C {devices/ipin.sym} -200 720 0 0 {name=p19 lab=gate16}
C {devices/ipin.sym} -200 760 0 0 {name=p20 lab=gate17}
C {devices/ipin.sym} -200 800 0 0 {name=p21 lab=gate18}
C {devices/ipin.sym} -200 840 0 0 {name=p22 lab=gate19}
C {devices/ipin.sym} -200 880 0 0 {name=p23 lab=gate20}
C {devices/ipin.sym} -200 920 0 0 {name=p24 lab=gate21}
C {devices/ipin.sym} -200 960 0 0 {name=p25 lab=gate22}
C {devices/ipin.sym} -200 1000 0 0 {name=p26 lab=gate23}
C {devices/ipin.sym} -200 1040 0 0 {name=p27 lab=gate24}
C {devices/ipin.sym} -200 1080 0 0 {name=p28 lab=gate25}
C {devices/ipin.sym} -200 1120 0 0 {name=p29 lab=gate26}
C {devices/ipin.sym} -200 1160 0 0 {name=p30 lab=gate27}
C {devices/ipin.sym} -200 1200 0 0 {name=p31 lab=gate28}
C {devices/ipin.sym} -200 1240 0 0 {name=p32 lab=gate29}
C {devices/ipin.sym} -200 1280 0 0 {name=p33 lab=gate30}
C {devices/ipin.sym} -200 1320 0 0 {name=p34 lab=gate31}
C {devices/ipin.sym} -200 1360 0 0 {name=p35 lab=gate32}
C {devices/ipin.sym} -200 1400 0 0 {name=p36 lab=gate33}
C {devices/ipin.sym} -200 1440 0 0 {name=p37 lab=gate34}
C {devices/ipin.sym} -200 1480 0 0 {name=p38 lab=gate35}
C {devices/ipin.sym} -200 1520 0 0 {name=p39 lab=gate36}
C {devices/ipin.sym} -200 1560 0 0 {name=p40 lab=gate37}
C {devices/ipin.sym} -200 1600 0 0 {name=p41 lab=gate38}
C {devices/ipin.sym} -200 1640 0 0 {name=p42 lab=gate39}
C {devices/ipin.sym} -200 1680 0 0 {name=p43 lab=gate40}
C {devices/ipin.sym} -200 1720 0 0 {name=p44 lab=gate41}
C {devices/ipin.sym} -200 1760 0 0 {name=p45 lab=gate42}
C {devices/ipin.sym} -200 1800 0 0 {name=p46 lab=gate43}
C {devices/ipin.sym} -200 1840 0 0 {name=p47 lab=gate44}
C {devices/ipin.sym} -200 1880 0 0 {name=p48 lab=gate45}
C {devices/ipin.sym} -200 1920 0 0 {name=p49 lab=gate46}
C {devices/ipin.sym} -200 1960 0 0 {name=p50 lab=gate47}
C {devices/ipin.sym} -200 2000 0 0 {name=p51 lab=gate48}
C {devices/ipin.sym} -200 2040 0 0 {name=p52 lab=gate49}
C {devices/ipin.sym} -200 2080 0 0 {name=p53 lab=gate50}
C {devices/ipin.sym} -200 2120 0 0 {name=p54 lab=gate51}
C {devices/ipin.sym} -200 2160 0 0 {name=p55 lab=gate52}
C {devices/ipin.sym} -200 2200 0 0 {name=p56 lab=gate53}
C {devices/ipin.sym} -200 2240 0 0 {name=p57 lab=gate54}
C {devices/ipin.sym} -200 2280 0 0 {name=p58 lab=gate55}
C {devices/ipin.sym} -200 2320 0 0 {name=p59 lab=gate56}
C {devices/ipin.sym} -200 2360 0 0 {name=p60 lab=gate57}
C {devices/ipin.sym} -200 2400 0 0 {name=p61 lab=gate58}
C {devices/ipin.sym} -200 2440 0 0 {name=p62 lab=gate59}
C {devices/ipin.sym} -200 2480 0 0 {name=p63 lab=gate60}
C {devices/ipin.sym} -200 2520 0 0 {name=p64 lab=gate61}
C {devices/ipin.sym} -200 2560 0 0 {name=p65 lab=gate62}
C {devices/ipin.sym} -200 2600 0 0 {name=p66 lab=gate63}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=S0 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l1 lab=vout}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l2 lab=gate0}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l3 lab=vin}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l4 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=S1 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l5 lab=vout}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l6 lab=gate1}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l7 lab=vin}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l8 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1720 0 0 0 {name=S2 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 30 0 1 {name=l9 lab=vout}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l10 lab=gate2}
C {devices/lab_pin.sym} 1740 -30 0 1 {name=l11 lab=vin}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l12 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=S3 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l13 lab=vout}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l14 lab=gate3}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l15 lab=vin}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l16 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2040 0 0 0 {name=S4 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 30 0 1 {name=l17 lab=vout}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l18 lab=gate4}
C {devices/lab_pin.sym} 2060 -30 0 1 {name=l19 lab=vin}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l20 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=S5 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l21 lab=vout}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l22 lab=gate5}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l23 lab=vin}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l24 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2360 0 0 0 {name=S6 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 30 0 1 {name=l25 lab=vout}
C {devices/lab_pin.sym} 2340 0 0 0 {name=l26 lab=gate6}
C {devices/lab_pin.sym} 2380 -30 0 1 {name=l27 lab=vin}
C {devices/lab_pin.sym} 2380 0 0 1 {name=l28 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=S7 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l29 lab=vout}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l30 lab=gate7}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l31 lab=vin}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l32 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2680 0 0 0 {name=S8 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 30 0 1 {name=l33 lab=vout}
C {devices/lab_pin.sym} 2660 0 0 0 {name=l34 lab=gate8}
C {devices/lab_pin.sym} 2700 -30 0 1 {name=l35 lab=vin}
C {devices/lab_pin.sym} 2700 0 0 1 {name=l36 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2840 0 0 0 {name=S9 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 30 0 1 {name=l37 lab=vout}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l38 lab=gate9}
C {devices/lab_pin.sym} 2860 -30 0 1 {name=l39 lab=vin}
C {devices/lab_pin.sym} 2860 0 0 1 {name=l40 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=S10 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l41 lab=vout}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l42 lab=gate10}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l43 lab=vin}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l44 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3160 0 0 0 {name=S11 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 30 0 1 {name=l45 lab=vout}
C {devices/lab_pin.sym} 3140 0 0 0 {name=l46 lab=gate11}
C {devices/lab_pin.sym} 3180 -30 0 1 {name=l47 lab=vin}
C {devices/lab_pin.sym} 3180 0 0 1 {name=l48 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3320 0 0 0 {name=S12 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 30 0 1 {name=l49 lab=vout}
C {devices/lab_pin.sym} 3300 0 0 0 {name=l50 lab=gate12}
C {devices/lab_pin.sym} 3340 -30 0 1 {name=l51 lab=vin}
C {devices/lab_pin.sym} 3340 0 0 1 {name=l52 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3480 0 0 0 {name=S13 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 30 0 1 {name=l53 lab=vout}
C {devices/lab_pin.sym} 3460 0 0 0 {name=l54 lab=gate13}
C {devices/lab_pin.sym} 3500 -30 0 1 {name=l55 lab=vin}
C {devices/lab_pin.sym} 3500 0 0 1 {name=l56 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3640 0 0 0 {name=S14 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 30 0 1 {name=l57 lab=vout}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l58 lab=gate14}
C {devices/lab_pin.sym} 3660 -30 0 1 {name=l59 lab=vin}
C {devices/lab_pin.sym} 3660 0 0 1 {name=l60 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=S15 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 30 0 1 {name=l61 lab=vout}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l62 lab=gate15}
C {devices/lab_pin.sym} 3820 -30 0 1 {name=l63 lab=vin}
C {devices/lab_pin.sym} 3820 0 0 1 {name=l64 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=S16 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l65 lab=vout}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l66 lab=gate16}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l67 lab=vin}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l68 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=S17 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l69 lab=vout}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l70 lab=gate17}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l71 lab=vin}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l72 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1720 200 0 0 {name=S18 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 230 0 1 {name=l73 lab=vout}
C {devices/lab_pin.sym} 1700 200 0 0 {name=l74 lab=gate18}
C {devices/lab_pin.sym} 1740 170 0 1 {name=l75 lab=vin}
C {devices/lab_pin.sym} 1740 200 0 1 {name=l76 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1880 200 0 0 {name=S19 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l77 lab=vout}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l78 lab=gate19}
C {devices/lab_pin.sym} 1900 170 0 1 {name=l79 lab=vin}
C {devices/lab_pin.sym} 1900 200 0 1 {name=l80 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2040 200 0 0 {name=S20 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 230 0 1 {name=l81 lab=vout}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l82 lab=gate20}
C {devices/lab_pin.sym} 2060 170 0 1 {name=l83 lab=vin}
C {devices/lab_pin.sym} 2060 200 0 1 {name=l84 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=S21 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l85 lab=vout}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l86 lab=gate21}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l87 lab=vin}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l88 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2360 200 0 0 {name=S22 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 230 0 1 {name=l89 lab=vout}
C {devices/lab_pin.sym} 2340 200 0 0 {name=l90 lab=gate22}
C {devices/lab_pin.sym} 2380 170 0 1 {name=l91 lab=vin}
C {devices/lab_pin.sym} 2380 200 0 1 {name=l92 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2520 200 0 0 {name=S23 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 230 0 1 {name=l93 lab=vout}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l94 lab=gate23}
C {devices/lab_pin.sym} 2540 170 0 1 {name=l95 lab=vin}
C {devices/lab_pin.sym} 2540 200 0 1 {name=l96 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2680 200 0 0 {name=S24 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 230 0 1 {name=l97 lab=vout}
C {devices/lab_pin.sym} 2660 200 0 0 {name=l98 lab=gate24}
C {devices/lab_pin.sym} 2700 170 0 1 {name=l99 lab=vin}
C {devices/lab_pin.sym} 2700 200 0 1 {name=l100 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2840 200 0 0 {name=S25 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 230 0 1 {name=l101 lab=vout}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l102 lab=gate25}
C {devices/lab_pin.sym} 2860 170 0 1 {name=l103 lab=vin}
C {devices/lab_pin.sym} 2860 200 0 1 {name=l104 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=S26 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l105 lab=vout}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l106 lab=gate26}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l107 lab=vin}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l108 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3160 200 0 0 {name=S27 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 230 0 1 {name=l109 lab=vout}
C {devices/lab_pin.sym} 3140 200 0 0 {name=l110 lab=gate27}
C {devices/lab_pin.sym} 3180 170 0 1 {name=l111 lab=vin}
C {devices/lab_pin.sym} 3180 200 0 1 {name=l112 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3320 200 0 0 {name=S28 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 230 0 1 {name=l113 lab=vout}
C {devices/lab_pin.sym} 3300 200 0 0 {name=l114 lab=gate28}
C {devices/lab_pin.sym} 3340 170 0 1 {name=l115 lab=vin}
C {devices/lab_pin.sym} 3340 200 0 1 {name=l116 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3480 200 0 0 {name=S29 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 230 0 1 {name=l117 lab=vout}
C {devices/lab_pin.sym} 3460 200 0 0 {name=l118 lab=gate29}
C {devices/lab_pin.sym} 3500 170 0 1 {name=l119 lab=vin}
C {devices/lab_pin.sym} 3500 200 0 1 {name=l120 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3640 200 0 0 {name=S30 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 230 0 1 {name=l121 lab=vout}
C {devices/lab_pin.sym} 3620 200 0 0 {name=l122 lab=gate30}
C {devices/lab_pin.sym} 3660 170 0 1 {name=l123 lab=vin}
C {devices/lab_pin.sym} 3660 200 0 1 {name=l124 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3800 200 0 0 {name=S31 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 230 0 1 {name=l125 lab=vout}
C {devices/lab_pin.sym} 3780 200 0 0 {name=l126 lab=gate31}
C {devices/lab_pin.sym} 3820 170 0 1 {name=l127 lab=vin}
C {devices/lab_pin.sym} 3820 200 0 1 {name=l128 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=S32 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l129 lab=vout}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l130 lab=gate32}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l131 lab=vin}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l132 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=S33 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l133 lab=vout}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l134 lab=gate33}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l135 lab=vin}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l136 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1720 400 0 0 {name=S34 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 430 0 1 {name=l137 lab=vout}
C {devices/lab_pin.sym} 1700 400 0 0 {name=l138 lab=gate34}
C {devices/lab_pin.sym} 1740 370 0 1 {name=l139 lab=vin}
C {devices/lab_pin.sym} 1740 400 0 1 {name=l140 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1880 400 0 0 {name=S35 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l141 lab=vout}
C {devices/lab_pin.sym} 1860 400 0 0 {name=l142 lab=gate35}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l143 lab=vin}
C {devices/lab_pin.sym} 1900 400 0 1 {name=l144 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2040 400 0 0 {name=S36 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 430 0 1 {name=l145 lab=vout}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l146 lab=gate36}
C {devices/lab_pin.sym} 2060 370 0 1 {name=l147 lab=vin}
C {devices/lab_pin.sym} 2060 400 0 1 {name=l148 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=S37 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l149 lab=vout}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l150 lab=gate37}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l151 lab=vin}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l152 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2360 400 0 0 {name=S38 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 430 0 1 {name=l153 lab=vout}
C {devices/lab_pin.sym} 2340 400 0 0 {name=l154 lab=gate38}
C {devices/lab_pin.sym} 2380 370 0 1 {name=l155 lab=vin}
C {devices/lab_pin.sym} 2380 400 0 1 {name=l156 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2520 400 0 0 {name=S39 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 430 0 1 {name=l157 lab=vout}
C {devices/lab_pin.sym} 2500 400 0 0 {name=l158 lab=gate39}
C {devices/lab_pin.sym} 2540 370 0 1 {name=l159 lab=vin}
C {devices/lab_pin.sym} 2540 400 0 1 {name=l160 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2680 400 0 0 {name=S40 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 430 0 1 {name=l161 lab=vout}
C {devices/lab_pin.sym} 2660 400 0 0 {name=l162 lab=gate40}
C {devices/lab_pin.sym} 2700 370 0 1 {name=l163 lab=vin}
C {devices/lab_pin.sym} 2700 400 0 1 {name=l164 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2840 400 0 0 {name=S41 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 430 0 1 {name=l165 lab=vout}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l166 lab=gate41}
C {devices/lab_pin.sym} 2860 370 0 1 {name=l167 lab=vin}
C {devices/lab_pin.sym} 2860 400 0 1 {name=l168 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=S42 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l169 lab=vout}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l170 lab=gate42}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l171 lab=vin}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l172 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3160 400 0 0 {name=S43 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 430 0 1 {name=l173 lab=vout}
C {devices/lab_pin.sym} 3140 400 0 0 {name=l174 lab=gate43}
C {devices/lab_pin.sym} 3180 370 0 1 {name=l175 lab=vin}
C {devices/lab_pin.sym} 3180 400 0 1 {name=l176 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3320 400 0 0 {name=S44 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 430 0 1 {name=l177 lab=vout}
C {devices/lab_pin.sym} 3300 400 0 0 {name=l178 lab=gate44}
C {devices/lab_pin.sym} 3340 370 0 1 {name=l179 lab=vin}
C {devices/lab_pin.sym} 3340 400 0 1 {name=l180 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3480 400 0 0 {name=S45 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 430 0 1 {name=l181 lab=vout}
C {devices/lab_pin.sym} 3460 400 0 0 {name=l182 lab=gate45}
C {devices/lab_pin.sym} 3500 370 0 1 {name=l183 lab=vin}
C {devices/lab_pin.sym} 3500 400 0 1 {name=l184 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3640 400 0 0 {name=S46 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 430 0 1 {name=l185 lab=vout}
C {devices/lab_pin.sym} 3620 400 0 0 {name=l186 lab=gate46}
C {devices/lab_pin.sym} 3660 370 0 1 {name=l187 lab=vin}
C {devices/lab_pin.sym} 3660 400 0 1 {name=l188 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3800 400 0 0 {name=S47 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 430 0 1 {name=l189 lab=vout}
C {devices/lab_pin.sym} 3780 400 0 0 {name=l190 lab=gate47}
C {devices/lab_pin.sym} 3820 370 0 1 {name=l191 lab=vin}
C {devices/lab_pin.sym} 3820 400 0 1 {name=l192 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=S48 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l193 lab=vout}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l194 lab=gate48}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l195 lab=vin}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l196 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=S49 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l197 lab=vout}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l198 lab=gate49}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l199 lab=vin}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l200 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1720 600 0 0 {name=S50 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 630 0 1 {name=l201 lab=vout}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l202 lab=gate50}
C {devices/lab_pin.sym} 1740 570 0 1 {name=l203 lab=vin}
C {devices/lab_pin.sym} 1740 600 0 1 {name=l204 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1880 600 0 0 {name=S51 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 630 0 1 {name=l205 lab=vout}
C {devices/lab_pin.sym} 1860 600 0 0 {name=l206 lab=gate51}
C {devices/lab_pin.sym} 1900 570 0 1 {name=l207 lab=vin}
C {devices/lab_pin.sym} 1900 600 0 1 {name=l208 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2040 600 0 0 {name=S52 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 630 0 1 {name=l209 lab=vout}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l210 lab=gate52}
C {devices/lab_pin.sym} 2060 570 0 1 {name=l211 lab=vin}
C {devices/lab_pin.sym} 2060 600 0 1 {name=l212 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2200 600 0 0 {name=S53 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l213 lab=vout}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l214 lab=gate53}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l215 lab=vin}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l216 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2360 600 0 0 {name=S54 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 630 0 1 {name=l217 lab=vout}
C {devices/lab_pin.sym} 2340 600 0 0 {name=l218 lab=gate54}
C {devices/lab_pin.sym} 2380 570 0 1 {name=l219 lab=vin}
C {devices/lab_pin.sym} 2380 600 0 1 {name=l220 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2520 600 0 0 {name=S55 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 630 0 1 {name=l221 lab=vout}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l222 lab=gate55}
C {devices/lab_pin.sym} 2540 570 0 1 {name=l223 lab=vin}
C {devices/lab_pin.sym} 2540 600 0 1 {name=l224 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2680 600 0 0 {name=S56 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 630 0 1 {name=l225 lab=vout}
C {devices/lab_pin.sym} 2660 600 0 0 {name=l226 lab=gate56}
C {devices/lab_pin.sym} 2700 570 0 1 {name=l227 lab=vin}
C {devices/lab_pin.sym} 2700 600 0 1 {name=l228 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2840 600 0 0 {name=S57 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 630 0 1 {name=l229 lab=vout}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l230 lab=gate57}
C {devices/lab_pin.sym} 2860 570 0 1 {name=l231 lab=vin}
C {devices/lab_pin.sym} 2860 600 0 1 {name=l232 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=S58 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 630 0 1 {name=l233 lab=vout}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l234 lab=gate58}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l235 lab=vin}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l236 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3160 600 0 0 {name=S59 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 630 0 1 {name=l237 lab=vout}
C {devices/lab_pin.sym} 3140 600 0 0 {name=l238 lab=gate59}
C {devices/lab_pin.sym} 3180 570 0 1 {name=l239 lab=vin}
C {devices/lab_pin.sym} 3180 600 0 1 {name=l240 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3320 600 0 0 {name=S60 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 630 0 1 {name=l241 lab=vout}
C {devices/lab_pin.sym} 3300 600 0 0 {name=l242 lab=gate60}
C {devices/lab_pin.sym} 3340 570 0 1 {name=l243 lab=vin}
C {devices/lab_pin.sym} 3340 600 0 1 {name=l244 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3480 600 0 0 {name=S61 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 630 0 1 {name=l245 lab=vout}
C {devices/lab_pin.sym} 3460 600 0 0 {name=l246 lab=gate61}
C {devices/lab_pin.sym} 3500 570 0 1 {name=l247 lab=vin}
C {devices/lab_pin.sym} 3500 600 0 1 {name=l248 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3640 600 0 0 {name=S62 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 630 0 1 {name=l249 lab=vout}
C {devices/lab_pin.sym} 3620 600 0 0 {name=l250 lab=gate62}
C {devices/lab_pin.sym} 3660 570 0 1 {name=l251 lab=vin}
C {devices/lab_pin.sym} 3660 600 0 1 {name=l252 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3800 600 0 0 {name=S63 W=1.620 L=1.000 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 630 0 1 {name=l253 lab=vout}
C {devices/lab_pin.sym} 3780 600 0 0 {name=l254 lab=gate63}
C {devices/lab_pin.sym} 3820 570 0 1 {name=l255 lab=vin}
C {devices/lab_pin.sym} 3820 600 0 1 {name=l256 lab=vin}
