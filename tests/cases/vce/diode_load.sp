* case_buf: a test case whose load line is a diode, which the unloaded copy need not rename
vcase_p vcc case_a pulse(0 0.3 0 15p 15p 35p 100p)
dcase_clamp case_a vcc dclamp
xcase_dut case_a case_a case_y case_y_n vcc 0 vb cml_buf_1
