* cml_nokit_1: a 20 Gb/s alternating L1 pattern (10 GHz), shaped by a first buffer, into a fan-out of two and 10 fF
vbuf_p vcc buf_a pulse(0 0.3 0 15p 15p 35p 100p)
vbuf_n vcc buf_a_n pulse(0.3 0 0 15p 15p 35p 100p)
xbuf_drive buf_a buf_a_n buf_d buf_d_n vcc 0 vb cml_nokit_1
xbuf_dut buf_d buf_d_n buf_y buf_y_n vcc 0 vb cml_nokit_1
xbuf_load1 buf_y buf_y_n buf_z1 buf_z1_n vcc 0 vb cml_nokit_1
xbuf_load2 buf_y buf_y_n buf_z2 buf_z2_n vcc 0 vb cml_nokit_1
cbuf_y buf_y 0 10f
cbuf_y_n buf_y_n 0 10f
