bias bench: unit tail current and its change from 1 to 64 tails

* Two cml_bias, one with a single unit tail and one with 64
VCC vcc 0 {vdd}
xone vcc 0 vb1 cml_bias
xmany vcc 0 vb64 cml_bias

* A unit tail as the cells draw it: npn13G2 on VB, 500 ohm to VEE, collector two Vbe below VCC
vref1 vcc c1 1.75
xq1 c1 vb1 s1 0 npn13G2 Nx=1
xr1 s1 0 0 rppd w=1u l=1.665u
vref64 vcc c64 1.75
xq64 c64 vb64 s64 0 npn13G2 Nx=1
xr64 s64 0 0 rppd w=1u l=1.665u
.include tails63.inc

.control
op
let one = i(vref1) * 1e6
let many = i(vref64) * 1e6
echo "tail_ua = $&one"
let change = 100 * abs(many - one) / one
echo "load_reg_pct = $&change"
.endc
.end
