* cml_bias: VB for unit tails of 1 mA, from a reference that does not follow VCC
* The reference core runs from VB itself. VB settles where
* VB = (1 + RA / RB) (Vbe(Q1) + (I1 + I2) R1): Q1 gives the falling Vbe, Q2 of eight
* emitters adds a current that rises with temperature, and the sum holds the tail
* current flat. QR senses Q1's collector and drives QA, which pulls down node X, the base
* of the beta helper QH; RH stops QH's base. QC and RQ hold QA's collector a Vbe and a drop
* below X, so that QA's Vce stays clear of 1.5 V when VB overshoots during a ramp, and RQ
* limits the current with which a saturated QA holds X down after a fast ramp. RS and DH
* keep QH's Vce under 1.5 V. RP feeds VB from QH's collector, so that VB holds up while X
* settles after a fast VCC ramp, and RC keeps QC conducting while VCC ramps slowly. The
* Miller MIM CM and its zero resistor RZ set the loop's dominant pole; RZ's zero lets CM be
* small, so that X slews fast after a ramp. VB has two MIMs of equal area, C to VEE and CU
* to VCC, so that a fast VCC ramp pulls VB up with it.
.subckt cml_bias VCC VEE VB
XRF VCC X VEE rppd w=0.5u l=6u
XRS VCC DA VEE rppd w=1u l=0.9u
XDH DA DA HC VEE npn13G2 Nx=1
XRH X XB VEE rppd w=1u l=0.74u
XQH HC XB VB VEE npn13G2 Nx=1
XRP HC VB VEE rppd w=0.5u l=5u
XQC X X CQ VEE npn13G2 Nx=1
XRQ CQ CC VEE rppd w=0.5u l=2u
XQA CC D VEE VEE npn13G2 Nx=1
XRC CC VEE VEE rppd w=0.5u l=12u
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
* CM and RZ, in series across QA, set the loop's dominant pole and a zero.
XCM D XZ cap_cmim w=4.6u l=3.55u
XRZ XZ X VEE rppd w=0.5u l=8u
* Each MIM lists its top plate (TopMetal1) first, as Magic's LVS wants: C's top plate is on VEE, CU's on VCC.
XC VEE VB cap_cmim w=22.2u l=7.87u
XCU VCC VB cap_cmim w=10.92u l=16u
.ends cml_bias
