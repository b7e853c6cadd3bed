v {xschem version=3.4.7 file_version=1.2
* Written by hakdropsizer views from dldo_sky130.tcl
}
G {}
K {}
V {}
S {}
E {}
T {comparator_offset} 0 -200 0 0 0.6 0.6 {}
C {vsource.sym} 100 0 0 0 {name=VDD value=\{vdd\}}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l1 lab=vccd}
C {devices/lab_pin.sym} 100 30 0 1 {name=l2 lab=0}
C {vsource.sym} 300 0 0 0 {name=VSS value=0}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 300 30 0 1 {name=l4 lab=0}
C {vsource.sym} 500 0 0 0 {name=VCLK value="pulse(0 \{vdd\} \{per/2\} \{tedge\} \{tedge\} \{per/2-2*tedge\} \{per\})"}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l5 lab=clk}
C {devices/lab_pin.sym} 500 30 0 1 {name=l6 lab=0}
C {vsource.sym} 700 0 0 0 {name=VCM value=\{vcm\}}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l7 lab=cm}
C {devices/lab_pin.sym} 700 30 0 1 {name=l8 lab=0}
C {vsource.sym} 900 0 0 0 {name=VD value="dc \{vd\} ac 1"}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l9 lab=n1}
C {devices/lab_pin.sym} 900 30 0 1 {name=l10 lab=cm}
C {vsource.sym} 1100 0 0 0 {name=VOS value=\{vos\}}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l11 lab=n2}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l12 lab=n1}
C {vsource.sym} 1300 0 0 0 {name=VNOISE value="dc 0 trrandom(2 \{ts\} \{0.4871*ts\} \{nsigma\} 0)"}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l13 lab=inp}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l14 lab=n2}
C {dldo_comparator.sym} 1600 0 0 0 {name=x1}
C {devices/lab_pin.sym} 1500 -20 0 0 {name=l15 lab=clk}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l16 lab=inp}
C {devices/lab_pin.sym} 1500 20 0 0 {name=l17 lab=cm}
C {devices/lab_pin.sym} 1700 -10 0 1 {name=l18 lab=outp}
C {devices/lab_pin.sym} 1700 10 0 1 {name=l19 lab=outn}
C {devices/lab_pin.sym} 1600 -60 0 1 {name=l20 lab=vccd}
C {devices/lab_pin.sym} 1600 60 0 1 {name=l21 lab=vss}
C {capa.sym} 1900 0 0 0 {name=C1 value=\{cload\}}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l22 lab=outp}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l23 lab=0}
C {capa.sym} 2100 0 0 0 {name=C2 value=\{cload\}}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l24 lab=outn}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l25 lab=0}
C {devices/code_shown.sym} 0 160 0 0 {name=NGSPICE only_toplevel=true value=".param vdd=1.8 vcm=1.5 per=8e-09 tedge=5e-11 cload=5e-15 vd=0 vos=0 ts=50p nsigma=0
.option method=gear
.control
set lo = -0.064
set hi = 0.064
alter vd dc = -0.064
tran 10p 1.6e-08 0 50p
meas tran low_outp find v(outp) at=1.585e-08
meas tran low_outn find v(outn) at=1.585e-08
let low_side = low_outp - low_outn
set low_sign = $&low_side
destroy all
alter vd dc = 0.064
tran 10p 1.6e-08 0 50p
meas tran high_outp find v(outp) at=1.585e-08
meas tran high_outn find v(outn) at=1.585e-08
let high_side = high_outp - high_outn
set high_sign = $&high_side
destroy all
repeat 14
  let mid = ($lo + $hi) / 2
  set midv = $&mid
  alter vd dc = $midv
  tran 10p 1.6e-08 0 50p
  meas tran step_outp find v(outp) at=1.585e-08
  meas tran step_outn find v(outn) at=1.585e-08
  if step_outp gt step_outn
    set hi = $midv
  else
    set lo = $midv
  end
  destroy all
end
let bracket = ($low_sign lt 0) * ($high_sign gt 0)
if bracket gt 0.5
  let offset_mv = 1000 * ($lo + $hi) / 2
  print offset_mv
else
  echo trip point outside +-64.0 mV: no offset_mv
end
.endc"}
