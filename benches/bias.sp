bias bench: unit tail current and its change from 1 to 64 tails

* Two cml_bias, one loaded by a single cml_buf_1 and one by 64
VCC vcc 0 {vdd}
xone vcc 0 vb1 cml_bias
xmany vcc 0 vb64 cml_bias

* Inputs held at the L1 levels, A high
vhigh vcc in 0
vlow vcc in_n 0.3

* The buffer whose supply current is its tail current: its loads carry it all,
* and its input base currents come from the ideal input sources.
vsense1 vcc vcc1 0
xbuf1 in in_n y1 y1_n vcc1 0 vb1 cml_buf_1
vsense64 vcc vcc64 0
xbuf64 in in_n y64 y64_n vcc64 0 vb64 cml_buf_1
.include buffers63.inc

.control
op
let one = i(vsense1) * 1e6
let many = i(vsense64) * 1e6
echo "tail_ua = $&one"
let change = 100 * abs(many - one) / one
echo "load_reg_pct = $&change"
.endc
.end
