* block, extracted
.subckt block a b vss
X0 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 a vss 1f
C1 b vss 2f
C2 a b 0.5f
C3 inner b 3f
.ends
