magic
tech sky130A
<< metal1 >>
rect 0 0 10
rlabel metal1 0 0 10 10 0 a
