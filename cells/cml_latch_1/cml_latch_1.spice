* cml_latch_1: series-gated D latch, D (L1) to Q (L1), transparent while CK (L2) is high, one unit tail
* Q1 and Q2 pass D while Q5 steers the tail to them; Q3 and Q4 hold Q while Q6 does.
.subckt cml_latch_1 D D_N CK CK_N Q Q_N VCC VEE VB
XR1 VCC Q_N VEE rppd w=1u l=0.9u
XR2 VCC Q VEE rppd w=1u l=0.9u
XQ1 Q_N D ED VEE npn13G2 Nx=1
XQ2 Q D_N ED VEE npn13G2 Nx=1
XQ3 Q_N Q EH VEE npn13G2 Nx=1
XQ4 Q Q_N EH VEE npn13G2 Nx=1
XQ5 ED CK T VEE npn13G2 Nx=1
XQ6 EH CK_N T VEE npn13G2 Nx=1
XQT T VB S VEE npn13G2 Nx=1
XRE S VEE VEE rppd w=1u l=1.665u
.ends cml_latch_1
