.subckt centroid ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 vb_first vb_last vc out oe trim0 trim1 trim2 trim3 trim4 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 ibias vdd vss

* BIAS
xbias ibias vref nbias ncas pbuf vdd vss bias

* PHOTODIODE MIRRORS
xtia1 ph1 tail1 en1 vref nbias ncas vdd vss tia
xtia2 ph2 tail2 en2 vref nbias ncas vdd vss tia
xtia3 ph3 tail3 en3 vref nbias ncas vdd vss tia
xtia4 ph4 tail4 en4 vref nbias ncas vdd vss tia
xtia5 ph5 tail5 en5 vref nbias ncas vdd vss tia
xtia6 ph6 tail6 en6 vref nbias ncas vdd vss tia
xtia7 ph7 tail7 en7 vref nbias ncas vdd vss tia
xtia8 ph8 tail8 en8 vref nbias ncas vdd vss tia
xtia9 ph9 tail9 en9 vref nbias ncas vdd vss tia
xtia10 ph10 tail10 en10 vref nbias ncas vdd vss tia
xtia11 ph11 tail11 en11 vref nbias ncas vdd vss tia
xtia12 ph12 tail12 en12 vref nbias ncas vdd vss tia
xtia13 ph13 tail13 en13 vref nbias ncas vdd vss tia
xtia14 ph14 tail14 en14 vref nbias ncas vdd vss tia
xtia15 ph15 tail15 en15 vref nbias ncas vdd vss tia
xtia16 ph16 tail16 en16 vref nbias ncas vdd vss tia

* CORE
xcore tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11 tail12 tail13 tail14 tail15 tail16 vb_first vb_last vc vc ndiode vss core

* OUTPUT BUFFER
xbuf vc out oe pbuf vdd vss buffer

* TRIM
xdac ndiode vc trim0 trim1 trim2 trim3 trim4 vss trim_dac
.ends centroid
