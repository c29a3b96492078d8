kind = "models"
kit = "sky130"

[models]
no_liberty = "made-up crossings for the collector's tests"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.98
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.62
temp = 85

[[bench]]
name = "loop"
deck = "loop.sp"

[[bench]]
name = "trip"
deck = "trip.sp"

[[spec]]
name = "loop_pm"
figure = "loop.phase_margin_deg"
min = 45
unit = "deg"
at = {code = [0, 255]}

[[spec]]
name = "guard_mv"
figure = "trip.guard_mv"
min = 0.3
max = 1.0
unit = "mV"
