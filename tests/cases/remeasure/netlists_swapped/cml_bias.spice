* stand-in bias for a netlist check that fails before any run
.subckt cml_bias VCC VEE VB
.ends
