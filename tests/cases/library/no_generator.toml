# A cell whose folder holds no generator
[library]
cells = ["cml_nocell_1"]
schematic = "cells/{cell}/{cell}.spice"
lef = ["cells/{cell}/{cell}.lef"]
