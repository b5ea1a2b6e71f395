* Rails of 1 and 0.89 fF: 0.11 fF apart against 0.1 fF; A larger, then B_N larger
.subckt case_absolute_past A A_N B B_N VCC VEE
Cw0 A A_N 0.2f
Cw1 A VEE 0.8f
Cw2 A_N VEE 0.69f
Cw3 B VEE 8.9e-16
Cw4 B_N VEE 1f
.ends case_absolute_past
