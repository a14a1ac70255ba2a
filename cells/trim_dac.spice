.subckt trim_dac ndiode vc trim0 trim1 trim2 trim3 trim4 vss

* MID-SCALE SLICES ON THE DIODE SIDE
* Sixteen unit slices always join the summer's diode. Code 16 then puts the same sixteen
* units on the vc side, so mid-scale is exact at every corner and only the LSB size moves.
xref ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ unit W/L 0.0365 is 1 % of the diode, one LSB

* SWITCHED SLICES AT VC
xu0 d0 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ 1 unit
xu1 d1 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ 2 units
xu2 d2 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ 4 units
xu3 d3 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ 8 units
xu4 d4 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ 16 units

* SWITCHES
xs0 vc trim0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ L 1 keeps off leakage near 1 pA at ff_hot
xs1 vc trim1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xs0
xs2 vc trim2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xs0
xs3 vc trim3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xs0
xs4 vc trim4 d4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice xs0, 2 mV drop at 260 nA
.ends trim_dac
