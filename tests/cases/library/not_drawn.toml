# A cell that its folder's generator does not list in CELLS
[library]
cells = ["cml_fill_3"]
schematic = "cells/cml_fill/{cell}.spice"
lef = ["cells/cml_fill/{cell}.lef"]
