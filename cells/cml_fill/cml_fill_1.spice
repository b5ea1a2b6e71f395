* cml_fill_1: rails and VB only
.subckt cml_fill_1 VCC VEE VB
.ends cml_fill_1
