# Two corners, and a row judged at typ alone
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
corners = ["typ"]

[[spec]]
name = "tail_current"
min = 800
max = 1200
unit = "uA"
about = "unit tail current"
