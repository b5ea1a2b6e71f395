* cml_bias whose lines run on over continuation lines
.subckt cml_bias VCC VEE
+ VB
XRF VCC X VEE rppd w=0.5u l=8u
XQH hc xb
+ VB VEE npn13g2 nx=1
XC VEE VB cap_cmim w=20.03u l=17.45u
.ends cml_bias
