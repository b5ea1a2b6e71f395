# Passing cells, one failing cell and one with no netlist
[library]
cells = ["case_relative_inside", "case_relative_past", "case_absent", "case_no_pair"]
