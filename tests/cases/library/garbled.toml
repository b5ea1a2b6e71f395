[library
cells = ["cml_buf_1"]
