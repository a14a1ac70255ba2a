.subckt tia ph tail vref nbias ncas vdd vss

* PROBE DEVICE
* Off and shorted, it only carries the mismatch draw that the bench reads back.
xm5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends tia
