* vce case: a cell made of two vce_hbt tails
.subckt case_pair Y Y_N VCC VEE VB
XA Y VCC VEE VB case_tail
XB Y_N VCC VEE VB case_tail
.ends case_pair
