broken deck: an instance of a subcircuit that no file defines
va a 0 pwl(0 0 1n 1)
x1 a 0 nosuch_cell

.control
set filetype=binary
save v(a)
tran 0.1n 1n 0 0.1n
write run.raw v(a)
quit
.endc
.end
