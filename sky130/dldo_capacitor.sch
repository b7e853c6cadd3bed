v {xschem version=3.4.7 file_version=1.2
* Written by hakdropsizer views from dldo_sky130.tcl
}
G {}
K {}
V {}
S {}
E {}
T {dldo_capacitor} 0 -120 0 0 0.6 0.6 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1000 0 0 {name=C0 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 970 0 1 {name=l1 lab=vout}
C {devices/lab_pin.sym} 1400 1030 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1000 0 0 {name=C1 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 970 0 1 {name=l3 lab=vout}
C {devices/lab_pin.sym} 1560 1030 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 1000 0 0 {name=C2 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 970 0 1 {name=l5 lab=vout}
C {devices/lab_pin.sym} 1720 1030 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1000 0 0 {name=C3 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 970 0 1 {name=l7 lab=vout}
C {devices/lab_pin.sym} 1880 1030 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 1000 0 0 {name=C4 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 970 0 1 {name=l9 lab=vout}
C {devices/lab_pin.sym} 2040 1030 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1000 0 0 {name=C5 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 970 0 1 {name=l11 lab=vout}
C {devices/lab_pin.sym} 2200 1030 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 1000 0 0 {name=C6 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 970 0 1 {name=l13 lab=vout}
C {devices/lab_pin.sym} 2360 1030 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1000 0 0 {name=C7 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 970 0 1 {name=l15 lab=vout}
C {devices/lab_pin.sym} 2520 1030 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 1000 0 0 {name=C8 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2680 970 0 1 {name=l17 lab=vout}
C {devices/lab_pin.sym} 2680 1030 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 1000 0 0 {name=C9 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2840 970 0 1 {name=l19 lab=vout}
C {devices/lab_pin.sym} 2840 1030 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1000 0 0 {name=C10 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 970 0 1 {name=l21 lab=vout}
C {devices/lab_pin.sym} 3000 1030 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 1000 0 0 {name=C11 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3160 970 0 1 {name=l23 lab=vout}
C {devices/lab_pin.sym} 3160 1030 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 1000 0 0 {name=C12 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3320 970 0 1 {name=l25 lab=vout}
C {devices/lab_pin.sym} 3320 1030 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 1000 0 0 {name=C13 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3480 970 0 1 {name=l27 lab=vout}
C {devices/lab_pin.sym} 3480 1030 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 1000 0 0 {name=C14 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3640 970 0 1 {name=l29 lab=vout}
C {devices/lab_pin.sym} 3640 1030 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 1000 0 0 {name=C15 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 970 0 1 {name=l31 lab=vout}
C {devices/lab_pin.sym} 3800 1030 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1200 0 0 {name=C16 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1170 0 1 {name=l33 lab=vout}
C {devices/lab_pin.sym} 1400 1230 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1200 0 0 {name=C17 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1170 0 1 {name=l35 lab=vout}
C {devices/lab_pin.sym} 1560 1230 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 1200 0 0 {name=C18 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1170 0 1 {name=l37 lab=vout}
C {devices/lab_pin.sym} 1720 1230 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1200 0 0 {name=C19 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1170 0 1 {name=l39 lab=vout}
C {devices/lab_pin.sym} 1880 1230 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 1200 0 0 {name=C20 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1170 0 1 {name=l41 lab=vout}
C {devices/lab_pin.sym} 2040 1230 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1200 0 0 {name=C21 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1170 0 1 {name=l43 lab=vout}
C {devices/lab_pin.sym} 2200 1230 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 1200 0 0 {name=C22 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1170 0 1 {name=l45 lab=vout}
C {devices/lab_pin.sym} 2360 1230 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1200 0 0 {name=C23 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1170 0 1 {name=l47 lab=vout}
C {devices/lab_pin.sym} 2520 1230 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 1200 0 0 {name=C24 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2680 1170 0 1 {name=l49 lab=vout}
C {devices/lab_pin.sym} 2680 1230 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 1200 0 0 {name=C25 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2840 1170 0 1 {name=l51 lab=vout}
C {devices/lab_pin.sym} 2840 1230 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1200 0 0 {name=C26 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1170 0 1 {name=l53 lab=vout}
C {devices/lab_pin.sym} 3000 1230 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 1200 0 0 {name=C27 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3160 1170 0 1 {name=l55 lab=vout}
C {devices/lab_pin.sym} 3160 1230 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 1200 0 0 {name=C28 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3320 1170 0 1 {name=l57 lab=vout}
C {devices/lab_pin.sym} 3320 1230 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 1200 0 0 {name=C29 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3480 1170 0 1 {name=l59 lab=vout}
C {devices/lab_pin.sym} 3480 1230 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 1200 0 0 {name=C30 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3640 1170 0 1 {name=l61 lab=vout}
C {devices/lab_pin.sym} 3640 1230 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 1200 0 0 {name=C31 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 1170 0 1 {name=l63 lab=vout}
C {devices/lab_pin.sym} 3800 1230 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1400 0 0 {name=C32 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1370 0 1 {name=l65 lab=vout}
C {devices/lab_pin.sym} 1400 1430 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1400 0 0 {name=C33 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1370 0 1 {name=l67 lab=vout}
C {devices/lab_pin.sym} 1560 1430 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 1400 0 0 {name=C34 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1370 0 1 {name=l69 lab=vout}
C {devices/lab_pin.sym} 1720 1430 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1400 0 0 {name=C35 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1370 0 1 {name=l71 lab=vout}
C {devices/lab_pin.sym} 1880 1430 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 1400 0 0 {name=C36 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1370 0 1 {name=l73 lab=vout}
C {devices/lab_pin.sym} 2040 1430 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1400 0 0 {name=C37 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1370 0 1 {name=l75 lab=vout}
C {devices/lab_pin.sym} 2200 1430 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 1400 0 0 {name=C38 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1370 0 1 {name=l77 lab=vout}
C {devices/lab_pin.sym} 2360 1430 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1400 0 0 {name=C39 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1370 0 1 {name=l79 lab=vout}
C {devices/lab_pin.sym} 2520 1430 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 1400 0 0 {name=C40 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2680 1370 0 1 {name=l81 lab=vout}
C {devices/lab_pin.sym} 2680 1430 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 1400 0 0 {name=C41 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2840 1370 0 1 {name=l83 lab=vout}
C {devices/lab_pin.sym} 2840 1430 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1400 0 0 {name=C42 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1370 0 1 {name=l85 lab=vout}
C {devices/lab_pin.sym} 3000 1430 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 1400 0 0 {name=C43 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3160 1370 0 1 {name=l87 lab=vout}
C {devices/lab_pin.sym} 3160 1430 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 1400 0 0 {name=C44 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3320 1370 0 1 {name=l89 lab=vout}
C {devices/lab_pin.sym} 3320 1430 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 1400 0 0 {name=C45 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3480 1370 0 1 {name=l91 lab=vout}
C {devices/lab_pin.sym} 3480 1430 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 1400 0 0 {name=C46 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3640 1370 0 1 {name=l93 lab=vout}
C {devices/lab_pin.sym} 3640 1430 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 1400 0 0 {name=C47 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 1370 0 1 {name=l95 lab=vout}
C {devices/lab_pin.sym} 3800 1430 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1600 0 0 {name=C48 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1570 0 1 {name=l97 lab=vout}
C {devices/lab_pin.sym} 1400 1630 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1600 0 0 {name=C49 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1570 0 1 {name=l99 lab=vout}
C {devices/lab_pin.sym} 1560 1630 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 1600 0 0 {name=C50 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1570 0 1 {name=l101 lab=vout}
C {devices/lab_pin.sym} 1720 1630 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1600 0 0 {name=C51 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1570 0 1 {name=l103 lab=vout}
C {devices/lab_pin.sym} 1880 1630 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 1600 0 0 {name=C52 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1570 0 1 {name=l105 lab=vout}
C {devices/lab_pin.sym} 2040 1630 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1600 0 0 {name=C53 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1570 0 1 {name=l107 lab=vout}
C {devices/lab_pin.sym} 2200 1630 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 1600 0 0 {name=C54 W=29.970 L=29.970 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1570 0 1 {name=l109 lab=vout}
C {devices/lab_pin.sym} 2360 1630 0 1 {name=l110 lab=vss}
