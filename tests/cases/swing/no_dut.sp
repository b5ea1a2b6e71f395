* cml_buf_1 fixture with no cell under test
vbuf_p vcc buf_a pulse(0 0.3 0 15p 15p 35p 100p)
vbuf_n vcc buf_a_n pulse(0.3 0 0 15p 15p 35p 100p)
xbuf_drive buf_a buf_a_n buf_y buf_y_n vcc 0 vb cml_buf_1
