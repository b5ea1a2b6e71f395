# A cell list that is not TOML
[library]
cells = ["case_relative_inside",
