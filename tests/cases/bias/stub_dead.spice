* Test case stubs of cml_bias and cml_buf_1 for the bias bench's own arithmetic, not the cells.
* VB is 0.4 VCC behind 1 kohm; each buffer draws 1u from VB and no supply current: a dead tail.
.subckt cml_bias VCC VEE VB
e1 out VEE VCC VEE 0.4
r1 out VB 1k
.ends cml_bias
.subckt cml_buf_1 A A_N Y Y_N VCC VEE VB
g1 VCC VEE VB VEE 0
i1 VB VEE 1u
.ends cml_buf_1
