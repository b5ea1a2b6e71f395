* A_N is a port the wiring capacitors never reach
.subckt case_missing_rail A A_N VCC VEE
Cw0 A VEE 1f
Cw1 VCC VEE 4f
.ends case_missing_rail
