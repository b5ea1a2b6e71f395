* Test case: cml_term50 in the form of an extracted netlist, node names in upper case
.subckt cml_term50 P P_N VCC VEE VB
X0 P VCC VEE rppd l=1.6u w=10u b=0
X1 VCC P_N VEE rppd l=1.6u w=10u b=0
Cw0 P P_N 1.49588e-15
Cw1 P VCC 2.0723e-16
Cw2 P VEE 1.51536e-15
Cw3 P NET_0_95_17 3.474e-16
Cw4 P NET_4_65_17 2.139e-17
Cw5 P_N VCC 2.2235e-16
Cw6 P_N VEE 1.43278e-15
Cw7 P_N NET_0_95_17 4.756e-17
Cw8 P_N NET_4_65_17 3.7357e-16
Cw9 VB VEE 6.1496e-16
Cw10 VCC VEE 3.77891e-15
Cw11 VCC NET_0_95_17 3.5713e-16
Cw12 VCC NET_4_65_17 3.5713e-16
Cw13 VEE NET_0_95_17 1.54145e-15
Cw14 VEE NET_4_65_17 1.54145e-15
Rfloat0 NET_0_95_17 0 1e15
Rfloat1 NET_4_65_17 0 1e15
.ends cml_term50
