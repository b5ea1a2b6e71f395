* vce case: an npn13G2 instance split over continuation lines
.subckt case_split A Y VCC VEE
XR1 VCC Y VEE rppd w=1u
+ l=0.9u
XQ1 Y
+ A E
+ VEE npn13G2
+ Nx=2
XRE E VEE VEE rppd w=1u l=1.665u
.ends case_split
