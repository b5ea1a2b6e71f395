* cml_dff_1: master-slave D flip-flop on the rising edge of CK (L2), D (L1) to Q (L1), two unit tails
* The master passes D while CK is low and holds M; the slave passes M while CK is high.
.subckt cml_dff_1 D D_N CK CK_N Q Q_N VCC VEE VB
* Master latch
XR1 VCC M_N VEE rppd w=1u l=0.9u
XR2 VCC M VEE rppd w=1u l=0.9u
XQ1 M_N D MD VEE npn13G2 Nx=1
XQ2 M D_N MD VEE npn13G2 Nx=1
XQ3 M_N M MH VEE npn13G2 Nx=1
XQ4 M M_N MH VEE npn13G2 Nx=1
XQ5 MD CK_N MT VEE npn13G2 Nx=1
XQ6 MH CK MT VEE npn13G2 Nx=1
XQT1 MT VB MS VEE npn13G2 Nx=1
XRE1 MS VEE VEE rppd w=1u l=1.665u
* Slave latch
XR3 VCC Q_N VEE rppd w=1u l=0.9u
XR4 VCC Q VEE rppd w=1u l=0.9u
XQ7 Q_N M SD VEE npn13G2 Nx=1
XQ8 Q M_N SD VEE npn13G2 Nx=1
XQ9 Q_N Q SH VEE npn13G2 Nx=1
XQ10 Q Q_N SH VEE npn13G2 Nx=1
XQ11 SD CK ST VEE npn13G2 Nx=1
XQ12 SH CK_N ST VEE npn13G2 Nx=1
XQT2 ST VB SS VEE npn13G2 Nx=1
XRE2 SS VEE VEE rppd w=1u l=1.665u
.ends cml_dff_1
