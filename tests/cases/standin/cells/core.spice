.subckt core tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11 tail12 tail13 tail14 tail15 tail16 vb_first vb_last vc ndiode vss

* WEIGHTED MEAN
* The mean of the tap voltages weighted by tail, plus 3 mV of systematic offset, behind 10 kohm.
bpos pos vss v=(
+ v(tail1)*(v(vb_first)+0*(v(vb_last)-v(vb_first))/15) +
+ v(tail2)*(v(vb_first)+1*(v(vb_last)-v(vb_first))/15) +
+ v(tail3)*(v(vb_first)+2*(v(vb_last)-v(vb_first))/15) +
+ v(tail4)*(v(vb_first)+3*(v(vb_last)-v(vb_first))/15) +
+ v(tail5)*(v(vb_first)+4*(v(vb_last)-v(vb_first))/15) +
+ v(tail6)*(v(vb_first)+5*(v(vb_last)-v(vb_first))/15) +
+ v(tail7)*(v(vb_first)+6*(v(vb_last)-v(vb_first))/15) +
+ v(tail8)*(v(vb_first)+7*(v(vb_last)-v(vb_first))/15) +
+ v(tail9)*(v(vb_first)+8*(v(vb_last)-v(vb_first))/15) +
+ v(tail10)*(v(vb_first)+9*(v(vb_last)-v(vb_first))/15) +
+ v(tail11)*(v(vb_first)+10*(v(vb_last)-v(vb_first))/15) +
+ v(tail12)*(v(vb_first)+11*(v(vb_last)-v(vb_first))/15) +
+ v(tail13)*(v(vb_first)+12*(v(vb_last)-v(vb_first))/15) +
+ v(tail14)*(v(vb_first)+13*(v(vb_last)-v(vb_first))/15) +
+ v(tail15)*(v(vb_first)+14*(v(vb_last)-v(vb_first))/15) +
+ v(tail16)*(v(vb_first)+15*(v(vb_last)-v(vb_first))/15)
+ ) / (
+ v(tail1) + v(tail2) + v(tail3) + v(tail4) + v(tail5) + v(tail6) + v(tail7) + v(tail8) + v(tail9) + v(tail10) + v(tail11) + v(tail12) + v(tail13) + v(tail14) + v(tail15) + v(tail16)
+ ) + 3m
rpos pos vc 10k

* SUMMER
xsum ndiode vc vss summer
.ends core
