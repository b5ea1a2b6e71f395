* Rails of 1 and 0.91 fF: 0.09 fF apart against 0.1 fF; A larger, then B_N larger
.subckt case_absolute_inside A A_N B B_N
+ VCC VEE
Cw0 A A_N 0.2f
Cw1 A VEE 0.8f
Cw2 A_N VEE 0.71f
Cw3 B VEE 9.1e-16
Cw4 B_N VEE
+ 1f
.ends case_absolute_inside
