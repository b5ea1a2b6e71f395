* A MIM capacitor the check cannot size sits on A_N
.subckt case_device_capacitor A A_N VEE
Cw0 A VEE 1f
Cw1 A_N VEE 1f
X0 A_N VEE cap_cmim l=5u w=5u
.ends case_device_capacitor
