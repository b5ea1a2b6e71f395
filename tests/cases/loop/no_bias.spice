* A netlist with cml_buf_1 alone
.subckt cml_buf_1 A A_N Y Y_N VCC VEE VB
XQT T VB S VEE npn13G2 Nx=1
.ends cml_buf_1
