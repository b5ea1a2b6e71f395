* A cell with no port pair
.subckt case_no_pair VCC VEE VB
Cw0 VB VEE 36e-18
.ends case_no_pair
