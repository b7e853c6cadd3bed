* a model library with a stray line in one section
.lib good
.param corner_factor=1
.include continuous/a.spice
.endl good

.lib odd
.param corner_factor=1
.option scale=1e-6
.endl odd
