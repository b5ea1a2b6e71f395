bias bench: cml_bias tail current

* Bias slices for 1 and 64 tails
VCC vcc 0 {vdd}
vsupply1 vcc vcc_bias1 0
xone vcc_bias1 0 vb1 cml_bias
vsupply64 vcc vcc_bias64 0
xmany vcc_bias64 0 vb64 cml_bias

* Inputs at L1, A high
vhigh vcc in 0
vlow vcc in_n 0.3

* Sensed tails
* A buffer's supply current is its tail current: its loads carry it all, and its
* input base currents come from the ideal input sources.
vsense1 vcc vcc1 0
xbuf1 in in_n y1 y1_n vcc1 0 vb1 cml_buf_1
vsense64 vcc vcc64 0
xbuf64 in in_n y64 y64_n vcc64 0 vb64 cml_buf_1
xmore64 in in_n vcc vb64 tails63
.include tails63.inc

.control
* Tail current
op
let one = i(vsense1) * 1e6
let many = i(vsense64) * 1e6
echo "tail_ua = $&one"
echo "* tail current with 64 tails $&many uA"
* Change from 1 to 64 tails
let change = 100 * abs(many - one) / one
echo "load_reg_pct = $&change"

* Bias slice supply current
* The slice that feeds 64 tails also carries their base currents.
let supply = i(vsupply64) * 1e3
let supply_one = i(vsupply1) * 1e3
echo "* supply current with one tail $&supply_one mA"
echo "supply_ma = $&supply"

* Change from 3.135 to 3.465 V
alter VCC dc=3.135
op
set low1 = $&i(vsense1)
set low64 = $&i(vsense64)
alter VCC dc=3.465
op
set high1 = $&i(vsense1)
set high64 = $&i(vsense64)
let change1 = 100 * abs($high1 - $low1) / $low1
let change64 = 100 * abs($high64 - $low64) / $low64
echo "* tail current at 3.135 V and 3.465 V: $low1 $high1 A with one tail, $low64 $high64 A with 64"
* Take the larger case
let worst = change1
if change64 > change1
  let worst = change64
end
echo "supply_change_pct = $&worst"
.endc
.end
