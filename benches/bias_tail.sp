Icentra bias alone, one TIA tail mirrored from it beside the gate load of sixteen TIAs

* SUPPLY AND REFERENCE CURRENT
vdd vdd 0 {vdd}
ib 0 ibias dc 1u
rib ibias 0 100meg

xdut ibias vref nbias ncas pbuf vdd 0 bias
rpbuf vdd pbuf 100k

* REPLICA TAIL
* M7 over M8 as drawn in the TIA, with the drain held at the first stage's common source.
vsrc src 0 0.4
vtail src tsrc 0
xm7 tsrc ncas nt 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8 nt nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GATE LOAD OF THE OTHER TIAS
* Kit devices of the TIA's sizes at the TIA's levels: fifteen more tails, sixteen
* leakers on nbias and sixteen M2 on vref. Their currents come from the fixture's own
* sources, never from the bias lines.
xload7 src ncas lnt 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15
xload8 lnt nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15
vlk lk 0 1.1
xload9 lk nbias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
vgate gate 0 1.1
xload2 gate vref src 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16

.control
set num_threads=1
save vref nbias ncas nt vtail#branch
op
let itail = vtail#branch*1e6
let vref_level = v(vref)
let vnt = v(nt)
echo "itail_ua = $&itail"
echo "vref_v = $&vref_level"
echo "nt_v = $&vnt"
.endc

.end
