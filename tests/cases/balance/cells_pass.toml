# Cells that all pass
[library]
cells = ["case_relative_inside", "case_absolute_inside", "case_no_pair"]
