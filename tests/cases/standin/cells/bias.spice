.subckt bias ibias vref nbias ncas pbuf vdd vss

* INPUT DIODE
* The only device of the stand-in bias. Its voltage at the bench's 1 uA carries its own
* mismatch draw, which the trim bench reads back.
xmi0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rpbuf pbuf vss 1meg
.ends bias
