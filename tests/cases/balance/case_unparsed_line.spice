* A capacitor line with no value
.subckt case_unparsed_line A A_N VEE
Cw0 A VEE 1f
Cw1 A_N VEE
.ends case_unparsed_line
