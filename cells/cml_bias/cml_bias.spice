* cml_bias: VB for unit tails of 1 mA, from a reference that does not follow VCC
* The reference core runs from VB itself, so only QA and QH see VCC. VB settles where
* VB = (1 + RA / RB) (Vbe(Q1) + (I1 + I2) R1): Q1 gives the falling Vbe, Q2 of eight
* emitters adds a current that rises with temperature, and the sum holds the tail
* current flat. QR senses Q1's collector and drives QA, which pulls down the base of
* the beta helper QH. QC keeps QA's Vce under 1.5 V, DH keeps QH's, and RH stops QH's base.
.subckt cml_bias VCC VEE VB
XRF VCC X VEE rppd w=0.5u l=8u
XDH VCC VCC HC VEE npn13G2 Nx=1
XRH X XB VEE rppd w=1u l=0.74u
XQH HC XB VB VEE npn13G2 Nx=1
XQC X X CC VEE npn13G2 Nx=1
XQA CC D VEE VEE npn13G2 Nx=1
XRD VB D VEE rppd w=0.5u l=20u
XQR D C1 ER VEE npn13G2 Nx=1
XRT ER VEE VEE rppd w=0.5u l=5u
XRA VB BM VEE rppd w=0.5u l=4u
XRB BM VEE VEE rppd w=0.5u l=13u
XRL VB C1 VEE rppd w=0.5u l=7u
XQ1 C1 BM E VEE npn13G2 Nx=1
XQ2 VB BM E2 VEE npn13G2 Nx=8
XR2 E2 E VEE rppd w=1u l=1u
XR1 E VEE VEE rppd w=1u l=3u
* CM, across QA, sets the loop's dominant pole; without it the loop rings and VB swings 0.5 to 0.7 V after a load step.
XCM D X cap_cmim w=5.2u l=5.2u
* The MIM lists its top plate (TopMetal1, on VEE) first, as Magic's LVS wants.
XC VEE VB cap_cmim w=20.03u l=17.45u
.ends cml_bias
