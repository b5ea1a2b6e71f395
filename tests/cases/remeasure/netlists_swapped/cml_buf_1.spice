* cml_buf_1 with its output pins swapped
.subckt cml_buf_1 A A_N Y_N Y VCC VEE VB
.ends
