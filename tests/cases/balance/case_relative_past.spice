* Rails of 10 and 9.49 fF: 0.51 fF apart against 5 % of 10 fF; A larger, then B_N larger
.subckt case_relative_past A A_N B B_N VCC VEE
Cw0 A A_N 1f
Cw1 A VEE 9f
Cw2 A_N VEE 8.49e-15
Cw3 B VEE 9.49f
Cw4 B_N VEE 9.5f
Cw5 B_N VCC 0.5f
.ends case_relative_past
