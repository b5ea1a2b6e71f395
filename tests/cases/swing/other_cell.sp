* cml_buf_1 fixture whose cell under test is a termination
vbuf_p vcc buf_a pulse(0 0.3 0 15p 15p 35p 100p)
vbuf_n vcc buf_a_n pulse(0.3 0 0 15p 15p 35p 100p)
xbuf_dut buf_a buf_a_n vcc 0 vb cml_term50
