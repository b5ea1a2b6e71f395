* cml_bias cut short before its .ends
.subckt cml_bias VCC VEE VB
XQH HC XB VB VEE npn13G2 Nx=1
