v {xschem version=3.4.7 file_version=1.2
* Written by hakdropsizer views from dldo_sky130.tcl
}
G {}
K {}
V {}
S {}
E {}
T {register_timing} 0 -200 0 0 0.6 0.6 {}
C {vsource.sym} 100 0 0 0 {name=VIN value=\{vdd\}}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l1 lab=vin}
C {devices/lab_pin.sym} 100 30 0 1 {name=l2 lab=0}
C {vsource.sym} 300 0 0 0 {name=VCCD value=\{vdd\}}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l3 lab=vccd}
C {devices/lab_pin.sym} 300 30 0 1 {name=l4 lab=0}
C {vsource.sym} 500 0 0 0 {name=VSS value=0}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 500 30 0 1 {name=l6 lab=0}
C {vsource.sym} 700 0 0 0 {name=VOUT value=\{vref\}}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l7 lab=vout}
C {devices/lab_pin.sym} 700 30 0 1 {name=l8 lab=0}
C {vsource.sym} 900 0 0 0 {name=VREF value="pwl(0 \{vref+dv0\} \{per\} \{vref+dv0\} \{per+tedge\} \{vref+dv1\} \{2*per\} \{vref+dv1\} \{2*per+tedge\} \{vref+dv2\})"}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l9 lab=vref}
C {devices/lab_pin.sym} 900 30 0 1 {name=l10 lab=0}
C {vsource.sym} 1100 0 0 0 {name=VCLK value="pwl(0 0 \{per/2\} 0 \{per/2+tedge\} \{vdd\} \{per-tedge\} \{vdd\} \{per\} 0) r=0"}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l11 lab=clk}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l12 lab=0}
C {vsource.sym} 1300 0 0 0 {name=VRST value=\{vdd\}}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l13 lab=rst_n}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l14 lab=0}
C {dldo.sym} 1600 0 0 0 {name=x1}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=l15 lab=vin}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l16 lab=vccd}
C {devices/lab_pin.sym} 1600 60 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1500 -20 0 0 {name=l18 lab=vref}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l19 lab=vout}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l20 lab=clk}
C {devices/lab_pin.sym} 1500 20 0 0 {name=l21 lab=rst_n}
C {devices/code_shown.sym} 0 160 0 0 {name=NGSPICE only_toplevel=true value=".param vdd=1.8 vref=1.5 per=1e-07 tedge=1e-10 dv0=0.01 dv1=-0.01 dv2=-0.01"}
