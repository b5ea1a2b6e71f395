* cml_bias: VB for unit tails of 1 mA
* QM holds VB at (1 + RA / RB) (Vbe + I RM): it compares the divided VB with its own
* base voltage and drives the beta helper QH through node X. RF feeds X. RM makes VB rise
* with temperature and supply, so the tails keep their Vbc margin when cold at low supply.
* QC and RC keep QM's Vce under 1.5 V, DH keeps QH's, and RH stops QH's base.
.subckt cml_bias VCC VEE VB
XRF VCC X VEE rppd w=0.5u l=5u
XQC X X CC VEE npn13G2 Nx=1
XRC CC CM VEE rppd w=0.5u l=2u
XQM CM BM EM VEE npn13G2 Nx=1
XRM EM VEE VEE rppd w=1u l=0.93u
XRA VB BM VEE rppd w=0.5u l=3u
XRB BM VEE VEE rppd w=0.5u l=6.5u
XRH X XB VEE rppd w=1u l=0.74u
XDH VCC VCC HC VEE npn13G2 Nx=1
XQH HC XB VB VEE npn13G2 Nx=1
* The MIM lists its top plate (TopMetal1, on VEE) first, as Magic's LVS wants.
XC VEE VB cap_cmim w=10.58u l=23.82u
.ends cml_bias
