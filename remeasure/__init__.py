"""Independent re-measurement of datasheet tables.

This tool shares no measurement code with the datasheet generator. It imports nothing
from cml_slices: its benches, model lines, ngspice runs, 2^7-1 generator and reader of
binary raw files are its own, so that a fault in the generator cannot hide itself here.
"""
