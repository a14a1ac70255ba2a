.subckt centroid in vc vss
xa in mid vss block
xb mid vc vc vss other
.ends centroid
