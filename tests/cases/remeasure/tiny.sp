tiny deck for the raw reader: a ramp on a 1k and 3k divider
va a 0 pwl(0 0 1n 1)
r1 a b 1k
r2 b 0 3k

.control
set filetype=binary
save v(a) v(b) i(va)
tran 0.1n 1n 0 0.1n
write run.raw v(a) v(b) i(va)
quit
.endc
.end
