# The library as the datasheet tests see it: a family of two widths and three cells of their own
[library]
cells = ["cml_fill_1", "cml_fill_2", "cml_bias", "cml_term50", "cml_buf_1"]
schematic = "cells/{cell}/{cell}.spice"
lef = ["cells/{cell}/{cell}.lef", "lib/cml_site.lef"]

[[cell]]
name = "cml_fill_1"
schematic = "cells/cml_fill/cml_fill_1.spice"
lef = ["cells/cml_fill/cml_fill_1.lef", "lib/cml_site.lef"]

[[cell]]
name = "cml_fill_2"
schematic = "cells/cml_fill/cml_fill_2.spice"
lef = ["cells/cml_fill/cml_fill_2.lef", "lib/cml_site.lef"]
