* The subcircuit is never closed
.subckt case_no_ends A A_N VEE
Cw0 A VEE 1f
Cw1 A_N VEE 1f
