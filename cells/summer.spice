.subckt summer ndiode vc vss

* MIRROR
xm3 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=17.25 l=5.75 ad=5.0 as=5.0 pd=35.08 ps=35.08  $ W/L 3 keeps VGS above 4 UT at 1 nA, ff_hot; 99 um2 for 0.34 mV sigma
xm4 vc ndiode vss vss sky130_fd_pr__nfet_01v8 w=17.25 l=5.75 ad=5.0 as=5.0 pd=35.08 ps=35.08      $ equal to xm3, the mid-scale slices sit on both sides
.ends summer
