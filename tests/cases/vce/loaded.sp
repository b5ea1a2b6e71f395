* case_buf: a test case of a fixture block, sources, a driver, the cell under test and its load
vcase_p vcc case_a pulse(0 0.3 0 15p 15p 35p 100p)
vcase_n vcc case_a_n pulse(0.3 0 0 15p 15p 35p 100p)
xcase_drive case_a case_a_n case_d case_d_n vcc 0 vb cml_buf_1
xcase_dut case_d case_d_n case_y case_y_n vcc 0 vb cml_buf_1
xcase_load1 case_y case_y_n case_z1 case_z1_n vcc 0 vb cml_buf_1
ccase_y case_y 0 10f
