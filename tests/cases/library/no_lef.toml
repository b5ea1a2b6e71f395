[library]
cells = ["cml_buf_1"]
schematic = "cells/{cell}/{cell}.spice"
