.subckt ladder tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vss

* SEGMENTS
xr1 tap1 tap2 vss sky130_fd_pr__res_high_po_1p41 l=28  $ 1.41 um, the standard width nearest the first cut's 1 um; 28 um gives 6.6 kohm, 2.3 uA from the bench
xr2 tap2 tap3 vss sky130_fd_pr__res_high_po_1p41 l=28  $ equal segment
xr3 tap3 tap4 vss sky130_fd_pr__res_high_po_1p41 l=28  $ equal segment
xr4 tap4 tap5 vss sky130_fd_pr__res_high_po_1p41 l=28  $ equal segment
xr5 tap5 tap6 vss sky130_fd_pr__res_high_po_1p41 l=28  $ equal segment
xr6 tap6 tap7 vss sky130_fd_pr__res_high_po_1p41 l=28  $ equal segment
xr7 tap7 tap8 vss sky130_fd_pr__res_high_po_1p41 l=28  $ equal segment
xr8 tap8 tap9 vss sky130_fd_pr__res_high_po_1p41 l=28  $ equal segment
xr9 tap9 tap10 vss sky130_fd_pr__res_high_po_1p41 l=28  $ equal segment
xr10 tap10 tap11 vss sky130_fd_pr__res_high_po_1p41 l=28  $ equal segment
xr11 tap11 tap12 vss sky130_fd_pr__res_high_po_1p41 l=28  $ equal segment
xr12 tap12 tap13 vss sky130_fd_pr__res_high_po_1p41 l=28  $ equal segment
xr13 tap13 tap14 vss sky130_fd_pr__res_high_po_1p41 l=28  $ equal segment
xr14 tap14 tap15 vss sky130_fd_pr__res_high_po_1p41 l=28  $ equal segment
xr15 tap15 tap16 vss sky130_fd_pr__res_high_po_1p41 l=28  $ equal segment
.ends ladder
