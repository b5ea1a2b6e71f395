# Options given as a number, not a string
[spice]
options = 1e9
