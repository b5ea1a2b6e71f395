* Test case: cml_term50 in the form of an extracted netlist, with no capacitor
.subckt cml_term50 P P_N VCC VEE VB
X0 P VCC VEE rppd l=1.6u w=10u b=0
X1 VCC P_N VEE rppd l=1.6u w=10u b=0
Rfloat0 net_0_95_17 0 1e15
Rfloat1 net_4_65_17 0 1e15
.ends cml_term50
