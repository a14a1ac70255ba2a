.subckt centroid ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 vb_first vb_last vc out oe trim0 trim1 trim2 trim3 trim4 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 ibias vdd vss

* PHOTODIODE NODES
* Each pin is held near 1 V through 1 Mohm, so its tail carries 1 mV per nA of light.
vref ref vss 1.0
rph1 ref ph1 1meg
btail1 tail1 vss v=v(ref)-v(ph1)
rph2 ref ph2 1meg
btail2 tail2 vss v=v(ref)-v(ph2)
rph3 ref ph3 1meg
btail3 tail3 vss v=v(ref)-v(ph3)
rph4 ref ph4 1meg
btail4 tail4 vss v=v(ref)-v(ph4)
rph5 ref ph5 1meg
btail5 tail5 vss v=v(ref)-v(ph5)
rph6 ref ph6 1meg
btail6 tail6 vss v=v(ref)-v(ph6)
rph7 ref ph7 1meg
btail7 tail7 vss v=v(ref)-v(ph7)
rph8 ref ph8 1meg
btail8 tail8 vss v=v(ref)-v(ph8)
rph9 ref ph9 1meg
btail9 tail9 vss v=v(ref)-v(ph9)
rph10 ref ph10 1meg
btail10 tail10 vss v=v(ref)-v(ph10)
rph11 ref ph11 1meg
btail11 tail11 vss v=v(ref)-v(ph11)
rph12 ref ph12 1meg
btail12 tail12 vss v=v(ref)-v(ph12)
rph13 ref ph13 1meg
btail13 tail13 vss v=v(ref)-v(ph13)
rph14 ref ph14 1meg
btail14 tail14 vss v=v(ref)-v(ph14)
rph15 ref ph15 1meg
btail15 tail15 vss v=v(ref)-v(ph15)
rph16 ref ph16 1meg
btail16 tail16 vss v=v(ref)-v(ph16)

* SUPPLY
rvdd vdd vss 1meg

* CORE AND TRIM
xcore tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11 tail12 tail13 tail14 tail15 tail16 vb_first vb_last vc ndiode vss core
xdac ndiode vc trim0 trim1 trim2 trim3 trim4 vss trim_dac

* OUTPUT BUFFER
xbuf vc out oe pbuf vdd vss buffer

* BIAS
* Last, so that its one device takes the mismatch draw after the summer's and the DAC's.
xbias ibias ref ref ref pbuf vdd vss bias

.ends centroid
