* cml_term50: 50 ohm termination of a pair to VCC, 100 ohm differential
* The resistors' third node is the substrate, which the ptap1 tie holds at VEE. VB only passes through.
.subckt cml_term50 P P_N VCC VEE VB
XR1 VCC P VEE rppd w=10u l=1.6u
XR2 VCC P_N VEE rppd w=10u l=1.6u
.ends cml_term50
