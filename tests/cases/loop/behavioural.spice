* Behavioural stand-ins for cml_bias and cml_buf_1, for tests/test_loop_gain.py.
* The loop: VB, a divider of 1/2, an inverting gain of 100, poles at 1 MHz and 100 MHz
* on node X, and the follower XQH with 100 ohm out and 10 Mohm in, whose emitter drives VB.
* Each tail is 2 kohm from VB to VEE.
.subckt cml_bias VCC VEE VB
RA VB BM 1k
RB BM VEE 1k
BAMP N1 VEE V=2-100*V(BM,VEE)
RP1 N1 D 1k
CP1 D VEE 1.5915494309189535e-10
EBUFFER N2 VEE D VEE 1
RP2 N2 X 1k
CP2 X VEE 1.5915494309189535e-12
XQH VCC X VB VEE follower
.ends cml_bias

.subckt follower c b e s
RIN b s 10Meg
EOUT F s b s 1
ROUT F e 100
.ends follower

.subckt cml_buf_1 A A_N Y Y_N VCC VEE VB
RTAIL VB VEE 2k
RY VCC Y 1k
RY_N VCC Y_N 1k
.ends cml_buf_1
