# two corners and three rows of the sign-off's own kind, for the table script's tests
[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 2.375
temp = 85

[[spec]]
name = "s31"
figure = "sparam.s31_db"
max = -25
unit = "dB"

[[spec]]
name = "s31_mismatch"
figure = "sparam.s31_db"
max = -20
unit = "dB"
samples = 2
corners = ["tt", "slow_hot"]

[[spec]]
name = "pdc"
figure = "dcop.pdc_mw"
max = 70
unit = "mW"
corners = ["tt"]
