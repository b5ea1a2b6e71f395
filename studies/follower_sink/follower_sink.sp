follower sink headroom at the L1 low level
VCC vcc 0 {vdd}
xbias vcc 0 vb cml_bias
* follower with its base at the L1 low level
vlow vcc in 0.3
xqf vcc in out 0 npn13G2 Nx=1
* sink with a series diode
xqd out out x 0 npn13G2 Nx=1
xqs x vb s 0 npn13G2 Nx=1
xrs s 0 0 rppd w=1u l=1.665u
* the same sink with a series resistor in place of the diode
xqf2 vcc in out2 0 npn13G2 Nx=1
xrd out2 x2 0 rppd w=0.5u l=1.4u
xqs2 x2 vb s2 0 npn13G2 Nx=1
xrs2 s2 0 0 rppd w=1u l=1.665u
.control
op
let vbc_diode = v(vb) - v(x)
let vbc_resistor = v(vb) - v(x2)
let vce_resistor = v(x2) - v(s2)
let vce_diode = v(x) - v(s)
let drop_resistor = v(out2) - v(x2)
echo "vbc_diode = $&vbc_diode"
echo "vbc_resistor = $&vbc_resistor"
echo "vce_diode = $&vce_diode"
echo "vce_resistor = $&vce_resistor"
echo "drop_resistor = $&drop_resistor"
.endc
.end
