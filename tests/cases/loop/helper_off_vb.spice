* cml_bias whose helper QH drives VB through an emitter resistor
.subckt cml_bias VCC VEE VB
XQH HC XB EH VEE npn13G2 Nx=1
XRE EH VB VEE rppd w=1u l=1u
.ends cml_bias
