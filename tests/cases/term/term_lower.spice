* Test case: cml_term50 in the form of an extracted netlist, node names in lower case
.subckt cml_term50 p p_n vcc vee vb
X0 p vcc vee rppd l=1.6u w=10u b=0
X1 vcc p_n vee rppd l=1.6u w=10u b=0
Cw0 p p_n 1.49588e-15
Cw1 p vcc 2.0723e-16
Cw2 p vee 1.51536e-15
Cw3 p net_0_95_17 3.474e-16
Cw4 p net_4_65_17 2.139e-17
Cw5 p_n vcc 2.2235e-16
Cw6 p_n vee 1.43278e-15
Cw7 p_n net_0_95_17 4.756e-17
Cw8 p_n net_4_65_17 3.7357e-16
Cw9 vb vee 6.1496e-16
Cw10 vcc vee 3.77891e-15
Cw11 vcc net_0_95_17 3.5713e-16
Cw12 vcc net_4_65_17 3.5713e-16
Cw13 vee net_0_95_17 1.54145e-15
Cw14 vee net_4_65_17 1.54145e-15
Rfloat0 net_0_95_17 0 1e15
Rfloat1 net_4_65_17 0 1e15
.ends cml_term50
