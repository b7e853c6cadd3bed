* ss_hot iload=0.0001
.temp 125
