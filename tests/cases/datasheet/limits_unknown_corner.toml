# A row that names a corner the specification lacks
[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 3.135
temp = 125

[[spec]]
name = "swing"
min = 250
unit = "mV"
about = "single-ended output swing"
corners = ["fast"]

[[spec]]
name = "tail_current"
min = 800
max = 1200
unit = "uA"
about = "unit tail current"
