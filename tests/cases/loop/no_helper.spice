* cml_bias without the beta helper QH
.subckt cml_bias VCC VEE VB
XRF VCC X VEE rppd w=0.5u l=8u
XQA CC D VEE VEE npn13G2 Nx=1
.ends cml_bias
