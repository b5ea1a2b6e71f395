* cml_bias: VB for unit tails of 1 mA
* A Vbe multiplier on a diode sets T at 2 Vbe + 0.5 V; the beta helper QH puts VB one Vbe below T.
.subckt cml_bias VCC VEE VB
XRF VCC T VEE rppd w=1u l=3.8u
XRC T CM VEE rppd w=1u l=1u
XQM CM BM M VEE npn13G2 Nx=1
XRA T BM VEE rppd w=0.5u l=4.4u
XRB BM M VEE rppd w=0.5u l=6.5u
XQD M M VEE VEE npn13G2 Nx=1
XDH VCC VCC HC VEE npn13G2 Nx=2
XQH HC T VB VEE npn13G2 Nx=2
XRP VB VEE VEE rppd w=2u l=2.4u
* The MIM lists its top plate (TopMetal1, on VEE) first, as Magic's LVS wants.
XC VEE VB cap_cmim w=10.58u l=23.82u
.ends cml_bias
