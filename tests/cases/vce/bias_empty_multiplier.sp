* case_bias: a 64-tail bias case whose multiplier has no value
xbias_case vcc 0 vb_case cml_bias
vcase_n vcc case_a_n 0.3
xcase vcc case_a_n case_y case_y_n vcc 0 vb_case cml_buf_1
xcase_more vcc case_a_n case_more_y case_more_y_n vcc 0 vb_case cml_buf_1 m=
