* vce case: a termination with no HBT
.subckt case_term P P_N VCC VEE
XR1 VCC P VEE rppd w=1u l=2u
XR2 VCC P_N VEE rppd w=1u l=2u
.ends case_term
