# Two cells: one with the library's patterns, one family member with its own paths
[library]
cells = ["cml_buf_1", "cml_fill_2"]
schematic = "cells/{cell}/{cell}.spice"
lef = ["cells/{cell}/{cell}.lef", "lib/cml_site.lef"]
verilog = "cells/{cell}/{cell}.v"

[[cell]]
name = "cml_fill_2"
schematic = "cells/cml_fill/cml_fill_2.spice"
lef = ["cells/cml_fill/cml_fill_2.lef", "lib/cml_site.lef"]
verilog = ""
