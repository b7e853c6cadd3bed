magic
tech sky130A
magscale 1 2
<< labels >>
rlabel metal1 0 0 10 10 0 a
<< end >>
