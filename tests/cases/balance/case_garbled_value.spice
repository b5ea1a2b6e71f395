* A_N's capacitor value is garbled
.subckt case_garbled_value A A_N VEE
Cw0 A VEE 1f
Cw1 A_N VEE 1.0fF
.ends case_garbled_value
