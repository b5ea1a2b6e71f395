* cml_bias whose helper QH takes its base from a port, so the bench cannot break the loop inside the cell
.subckt cml_bias VCC VEE VB XB
XQH HC XB VB VEE npn13G2 Nx=1
XRE HC VCC VEE rppd w=1u l=1u
.ends cml_bias
