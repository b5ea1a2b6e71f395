* cml_fill_4: rails and VB only
.subckt cml_fill_4 VCC VEE VB
.ends cml_fill_4
