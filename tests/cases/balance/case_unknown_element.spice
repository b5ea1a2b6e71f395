* An element the check does not read
.subckt case_unknown_element A A_N VEE
Cw0 A VEE 1f
Cw1 A_N VEE 1f
L0 A A_N 1n
.ends case_unknown_element
