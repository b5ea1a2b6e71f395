* Rails of 10 and 9.51 fF: 0.49 fF apart against 5 % of 10 fF; A larger, then B_N larger
.subckt case_relative_inside A A_N B B_N VCC VEE
Cw0 A A_N 1f
Cw1 A VEE 9f
Cw2 A_N VEE 8.51e-15
Cw3 B VEE 0.00951p
Cw4 B_N VEE 9.5f
Cw5 B_N VCC 0.5f
R0 VCC A 50
XQ1 A B VEE VEE npn13g2 nx=1
.ends case_relative_inside
