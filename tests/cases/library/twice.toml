[library]
cells = ["cml_buf_1", "cml_buf_1"]
schematic = "cells/{cell}/{cell}.spice"
lef = ["cells/{cell}/{cell}.lef"]
