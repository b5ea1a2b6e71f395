* cml_fill_2: rails and VB only
.subckt cml_fill_2 VCC VEE VB
.ends cml_fill_2
