term bench: cml_term50

* Floating differential source
VCC vcc 0 {vdd}
xdut p pn vcc 0 0 cml_term50
vd p pn dc 0.3 ac 1

.control
* Differential resistance
op
let rdiff = abs(0.3 / i(vd))
echo "rdiff_ohm = $&rdiff"

* Return loss against 100 ohm
ac lin 1 16g 16g
let zdiff = 1 / (-i(vd))
let gamma = mag((zdiff - 100) / (zdiff + 100))
let rl = -20 * log10(real(gamma))
echo "rl_16g_db = $&rl"
.endc
.end
