* vce case: an npn13G2 instance that lost its emitter
.subckt case_garbled A Y VCC VEE
XR1 VCC Y VEE rppd w=1u l=0.9u
XQ1 Y A VEE npn13G2 Nx=1
.ends case_garbled
