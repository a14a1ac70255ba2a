.subckt summer ndiode vc vss
xm3 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 out out vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=
i3 vss ndiode 1u
gmismatch vss vc out
