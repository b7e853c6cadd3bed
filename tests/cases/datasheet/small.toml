# The datasheet tests' configuration: the small limits and one row of our own
include = "tests/cases/datasheet/small.limits.toml"

[vars]
stretch = "tt"

[[spec]]
name = "area"
figure = "dldo.area_um2"
max = 60000
stretch = true
unit = "um2"
about = "bounding box | whole regulator"
