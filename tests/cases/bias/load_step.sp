load step case: VB of cml_bias with one unit tail, and 50 uA more load on VB from 5 to 15 ns
* A test case of the bias loop's stability: without its Miller MIM the loop rang and VB swung 0.5 to 0.7 V, or the transient stopped.
VCC vcc 0 {vdd}
xbias vcc 0 vb cml_bias
vhigh vcc in 0
vlow vcc in_n 0.3
xtail in in_n y y_n vcc 0 vb cml_buf_1
istep vb 0 pulse(0 50u 5n 100p 100p 10n 30n)
.nodeset v(vb)=1.4
.option method=gear
.control
tran 1p 25n 0 20p
meas tran before find v(vb) at=4.9n
meas tran high max v(vb) from=5n to=25n
meas tran low min v(vb) from=5n to=25n
meas tran loaded find v(vb) at=14.9n
meas tran after find v(vb) at=24.9n
let swing_mv = 1000 * (high - low)
let settled_mv = 1000 * abs(after - before)
let loaded_mv = 1000 * abs(loaded - before)
echo "swing_mv = $&swing_mv"
echo "settled_mv = $&settled_mv"
echo "loaded_mv = $&loaded_mv"
.endc
.end
