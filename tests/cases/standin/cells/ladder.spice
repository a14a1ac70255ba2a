.subckt ladder tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vss
runused tap1 vss 1g
.ends ladder
