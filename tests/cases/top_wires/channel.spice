* centroid, extracted
.subckt centroid in vc vss
C0 in vss 1f
C1 mid vss 2f
C2 in mid 0.5f
C3 xa_inner mid 3f
C4 mid vss 4f
C5 vc vss 1.5f
C6 mid vss 10f
C7 vc vss 2.5f
C8 in vss 1
+ e-15
.ends
