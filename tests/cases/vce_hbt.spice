* vce case: one tail on VB with a diode above it
.subckt case_tail OUT VCC VEE VB
XR1 VCC OUT VEE rppd w=1u l=0.9u
XQD OUT OUT T VEE npn13G2 Nx=1
XQT T VB S VEE npn13G2 Nx=1 $ the tail
XRE S VEE VEE rppd w=1u l=1.665u
.ends case_tail
