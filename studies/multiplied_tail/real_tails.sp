multiplied tail study: one cml_bias, one cml_buf_1 and 63 real cml_buf_1
VCC vcc 0 {vdd}
xbias vcc 0 vb cml_bias

* Inputs held at the L1 levels, A high
vlow vcc in_n 0.3

* One unit tail, then 63 more whose VB current passes a 0 V source
xbuf vcc in_n y y_n vcc 0 vb cml_buf_1
vsense vb vb_more 0
xmore vcc in_n vcc vb_more real63
.include real63.inc

.control
op
let more = i(vsense) * 1e6
echo "vb_v = $&v(vb)"
echo "more_ua = $&more"
.endc
.end
