# Three corners and four rows of the sky130 limits, for the datasheet tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.8
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "vout_error"
figure = "regulation.vout_error_mv"
min = -20
max = 20
unit = "mV"
about = "mean VOUT minus VREF over a fixed window of 32 clock periods in steady state"
at = {iload = [1e-4, 5e-4, 1e-3]}

[[spec]]
name = "ripple"
figure = "regulation.ripple_mv"
max = 40
unit = "mV"
about = "peak-to-peak VOUT over the same 32-period window"
at = {iload = 5e-4}

[[spec]]
name = "max_load"
figure = "dropout.iload_max_ma"
min = 1.0
unit = "mA"
about = "load at which VOUT falls to 1.47 V with every unit switch on"

[[spec]]
name = "undershoot"
figure = "regulation.undershoot_mv"
max = 100
stretch = true
unit = "mV"
about = "VREF minus lowest VOUT after a 100 uA to 1 mA step with a 100 ns edge"
at = {iload = 1e-4}
corners = ["tt"]
reason = "stretch rows are measured at the typical corner"
