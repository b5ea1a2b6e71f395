* cml_bias: VB for unit tails of 1 mA
* QM holds VB at (1 + RA / RB) Vbe: it compares the divided VB with its own Vbe and drives
* the beta helper QH through node X. RF feeds X; QC and RC keep QM's Vce under 1.5 V,
* and DH keeps QH's.
.subckt cml_bias VCC VEE VB
XRF VCC X VEE rppd w=0.5u l=5u
XQC X X CC VEE npn13G2 Nx=1
XRC CC CM VEE rppd w=0.5u l=2u
XQM CM BM VEE VEE npn13G2 Nx=1
XRA VB BM VEE rppd w=0.5u l=4.4u
XRB BM VEE VEE rppd w=0.5u l=6.5u
XDH VCC VCC HC VEE npn13G2 Nx=1
XQH HC X VB VEE npn13G2 Nx=1
* The MIM lists its top plate (TopMetal1, on VEE) first, as Magic's LVS wants.
XC VEE VB cap_cmim w=10.58u l=23.82u
.ends cml_bias
