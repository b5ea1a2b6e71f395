startup bench: VB after VCC ramps from 0 to vdd in 1 ns and in 1 us, with 1 and with 64 unit tails
* Each case has its own supply, cml_bias and tails, with A high. The final value of VB
* is the operating point at the full supply; vb_error_pct is the largest distance from it,
* 20 ns after the ramp ends, over the four cases.

* Gear integration: with the trapezoidal rule, ngspice stalled in the beta helper during the 1 ns ramp.
.option method=gear

* 1 ns ramp, one tail
vfast1 fast1_vcc 0 dc {vdd} pwl(0 0 1n {vdd})
xfast1_bias fast1_vcc 0 fast1_vb cml_bias
vfast1_high fast1_vcc fast1_in 0
efast1_low fast1_in_n 0 fast1_vcc 0 {1 - 0.3 / vdd}
xfast1_tail fast1_in fast1_in_n fast1_y fast1_y_n fast1_vcc 0 fast1_vb cml_buf_1

* 1 ns ramp, 64 tails
vfast64 fast64_vcc 0 dc {vdd} pwl(0 0 1n {vdd})
xfast64_bias fast64_vcc 0 fast64_vb cml_bias
vfast64_high fast64_vcc fast64_in 0
efast64_low fast64_in_n 0 fast64_vcc 0 {1 - 0.3 / vdd}
xfast64_tail fast64_in fast64_in_n fast64_y fast64_y_n fast64_vcc 0 fast64_vb cml_buf_1
xfast64_more fast64_in fast64_in_n fast64_vcc fast64_vb tails63

* 1 us ramp, one tail
vslow1 slow1_vcc 0 dc {vdd} pwl(0 0 1u {vdd})
xslow1_bias slow1_vcc 0 slow1_vb cml_bias
vslow1_high slow1_vcc slow1_in 0
eslow1_low slow1_in_n 0 slow1_vcc 0 {1 - 0.3 / vdd}
xslow1_tail slow1_in slow1_in_n slow1_y slow1_y_n slow1_vcc 0 slow1_vb cml_buf_1

* 1 us ramp, 64 tails
vslow64 slow64_vcc 0 dc {vdd} pwl(0 0 1u {vdd})
xslow64_bias slow64_vcc 0 slow64_vb cml_bias
vslow64_high slow64_vcc slow64_in 0
eslow64_low slow64_in_n 0 slow64_vcc 0 {1 - 0.3 / vdd}
xslow64_tail slow64_in slow64_in_n slow64_y slow64_y_n slow64_vcc 0 slow64_vb cml_buf_1
xslow64_more slow64_in slow64_in_n slow64_vcc slow64_vb tails63

.include tails63.inc

* Start VB's operating point near its value: the bias loop alone can take minutes of gmin stepping.
.nodeset v(fast1_vb)=1.45 v(fast64_vb)=1.45 v(slow1_vb)=1.45 v(slow64_vb)=1.45

.control
* Final values at the full supply
op
let final_fast1 = v(fast1_vb)
let final_fast64 = v(fast64_vb)
let final_slow1 = v(slow1_vb)
let final_slow64 = v(slow64_vb)
let supply = v(fast1_vcc)
set supply_volts = "$&supply"
set final = $curplot

* Ramps of 1 ns, in steps of at most 20 ps: steps of up to 1 ns stalled in QH at the slow corner.
tran 1p 25n 0 20p
meas tran vb_fast1 find v(fast1_vb) at=21n
meas tran vb_fast64 find v(fast64_vb) at=21n
set fast = $curplot

* Ramps of 1 us. The 1 ns sources ramp as slowly here, and nothing reads them.
alter @vfast1[pwl] = [ 0 0 1u $supply_volts ]
alter @vfast64[pwl] = [ 0 0 1u $supply_volts ]
tran 10p 1.03u 0 1n
meas tran vb_slow1 find v(slow1_vb) at=1.02u
meas tran vb_slow64 find v(slow64_vb) at=1.02u

* Distance of each case from its final value
let error_fast1 = 100 * abs({$fast}.vb_fast1 / {$final}.final_fast1 - 1)
let error_fast64 = 100 * abs({$fast}.vb_fast64 / {$final}.final_fast64 - 1)
let error_slow1 = 100 * abs(vb_slow1 / {$final}.final_slow1 - 1)
let error_slow64 = 100 * abs(vb_slow64 / {$final}.final_slow64 - 1)
echo "* VB off its final value: 1 ns and 1 tail $&error_fast1 %, 1 ns and 64 tails $&error_fast64 %"
echo "* VB off its final value: 1 us and 1 tail $&error_slow1 %, 1 us and 64 tails $&error_slow64 %"

* Figure: the worst case
compose errors values $&error_fast1 $&error_fast64 $&error_slow1 $&error_slow64
let worst = vecmax(errors)
echo "vb_error_pct = $&worst"
.endc
.end
