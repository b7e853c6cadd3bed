* ss_hot iload=0.0005
.temp 125
