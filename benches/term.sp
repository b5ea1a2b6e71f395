term bench: differential resistance and 16 GHz return loss of cml_term50

* One floating source drives the pair: 0.3 V differential at DC and 1 V at AC
VCC vcc 0 {vdd}
xdut p pn vcc 0 0 cml_term50
vd p pn dc 0.3 ac 1

.control
op
let rdiff = abs(0.3 / i(vd))
echo "rdiff_ohm = $&rdiff"

* Return loss against 100 ohm from Zdiff = V / I
ac lin 1 16g 16g
let zdiff = 1 / (-i(vd))
let gamma = mag((zdiff - 100) / (zdiff + 100))
let rl = -20 * log10(real(gamma))
echo "rl_16g_db = $&rl"
.endc
.end
