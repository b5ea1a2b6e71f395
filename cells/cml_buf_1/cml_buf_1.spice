* cml_buf_1: CML buffer, A (L1) to Y (L1), one unit tail
* Q1 and Q2 switch the tail between the loads; QD keeps the tail at a two-level stack height.
.subckt cml_buf_1 A A_N Y Y_N VCC VEE VB
XR1 VCC Y_N VEE rppd w=1u l=0.9u
XR2 VCC Y VEE rppd w=1u l=0.9u
XQ1 Y_N A E VEE npn13G2 Nx=1
XQ2 Y A_N E VEE npn13G2 Nx=1
XQD E E T VEE npn13G2 Nx=1
XQT T VB S VEE npn13G2 Nx=1
XRE S VEE VEE rppd w=1u l=1.665u
.ends cml_buf_1
