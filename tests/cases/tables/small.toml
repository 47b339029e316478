# the small locked part and one row of our own
include = ["tests/cases/tables/small.limits.toml"]

[[spec]]
name = "class_ab"
figure = "tone.conduction_deg"
min = 200
max = 280
unit = "deg"
