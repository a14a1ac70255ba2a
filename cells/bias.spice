.subckt bias ibias vref nbias ncas pbuf vdd vss

* INPUT AND PMOS RAIL
xmi0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input diode at 1 uA; the pin sits near 0.64 V, so the bench's 100 Mohm takes under 1 %
xmp0 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same size as the input diode, 1 uA into the PMOS rail
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS diode at 1 uA; W/L 2 keeps VSG, and the copies' VDsat, low at 1.71 V
xmpn nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA into the tail reference
xmpc ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 0.65 uA into the cascode diode
xmpv vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 0.24 uA into the reference stack; L 4 for the low current

* BUFFER
xmb pbuf ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA into the output buffer's PMOS diode, sized as the input diode

* TAIL REFERENCE
* The bottom gate is tied to the cascode's drain (wide-swing), so the bottom device
* sits at the same VDS as the TIA tail source it is mirrored into.
xmn1 nbias ncas nn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half of the TIA tail cascode at half its current
xmn0 nn nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half of the TIA tail source; gm/id near 17 at 1 uA

* CASCODE GATE
xmc ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ W/L 0.1 in strong inversion puts ncas about 0.14 V above the cascode's own VGS

* PHOTODIODE REFERENCE
* Two stacked diodes track the TIA input's VGS over corners, so the pair's common
* source stays near 0.4 V, between the tail's headroom and M2's.
xmv1 vref vref nv vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ input replica at lower density, vref about 0.59 V above nv; two 4 um fingers as drawn
xmv0 nv nv vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide diode, nv near 0.46 V at 0.24 uA; four 4 um fingers as drawn

.ends bias
