* The file holds another cell's subcircuit
.subckt case_other A A_N VEE
Cw0 A VEE 1f
Cw1 A_N VEE 1f
.ends case_other
