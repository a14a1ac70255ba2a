.subckt core tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11 tail12 tail13 tail14 tail15 tail16 vb_first vb_last vc vcd ndiode vss

* LADDER
xladder vb_first tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vb_last vss ladder

* PAIRS
* The pairs' vc-side drains and the summer's output leave on vcd, which the level above
* joins to vc. Keeping them apart lets a bench break the loop at the gates.
xpair1 tail1 vb_first vc ndiode vcd pair
xpair2 tail2 tap2 vc ndiode vcd pair
xpair3 tail3 tap3 vc ndiode vcd pair
xpair4 tail4 tap4 vc ndiode vcd pair
xpair5 tail5 tap5 vc ndiode vcd pair
xpair6 tail6 tap6 vc ndiode vcd pair
xpair7 tail7 tap7 vc ndiode vcd pair
xpair8 tail8 tap8 vc ndiode vcd pair
xpair9 tail9 tap9 vc ndiode vcd pair
xpair10 tail10 tap10 vc ndiode vcd pair
xpair11 tail11 tap11 vc ndiode vcd pair
xpair12 tail12 tap12 vc ndiode vcd pair
xpair13 tail13 tap13 vc ndiode vcd pair
xpair14 tail14 tap14 vc ndiode vcd pair
xpair15 tail15 tap15 vc ndiode vcd pair
xpair16 tail16 vb_last vc ndiode vcd pair

* SUMMER
xsum ndiode vcd vss summer
.ends core
