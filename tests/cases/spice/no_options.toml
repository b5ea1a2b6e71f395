# No simulator settings
[library]
cells = ["cml_buf_1"]
