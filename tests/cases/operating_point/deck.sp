deck of two bias slices, as characterise.py writes one
* typ
.temp 25
.param vdd=3.3
.option rshunt=1e9 method=gear
.include cml_bias.spice
vcc_0 vcc_0 0 3.3
xbias_0 vcc_0 0 vb1 cml_bias
xbias_1 vcc_0 0 vb2 cml_bias
rload q vcc_0 1k
.nodeset v(vb1)=1.45 v(q)=3.0
.nodeset v(vb2)=1.45
.ic v(q)=3.0
.control
set filetype=ascii
save v(q)
tran 5.000e-13 1.700000e-09 0 5.000e-13
write waves.raw v(q)
quit
.endc
.end
