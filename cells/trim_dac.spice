.subckt trim_dac ndiode vc trim0 trim1 trim2 trim3 trim4 vss

* MID-SCALE SLICES ON THE DIODE SIDE
* Sixteen unit slices always join the summer's diode. Code 16 then puts the same sixteen
* units on the vc side, so mid-scale holds at every corner and only the LSB size moves. The
* drains sit at ndiode on one side and near vc on the other, which leaves code 16 short by
* 0.06 to 0.17 LSB over the corners (dac_steps bench).
* Every unit is its own instance, as drawn, so each takes its own mismatch draw.
xr0 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ unit W/L 0.0365 is 1 % of the diode, one LSB
xr1 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xr0
xr2 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xr0
xr3 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xr0
xr4 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xr0
xr5 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xr0
xr6 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xr0
xr7 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xr0
xr8 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xr0
xr9 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xr0
xr10 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xr0
xr11 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xr0
xr12 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xr0
xr13 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xr0
xr14 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xr0
xr15 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xr0

* SWITCHED SLICES AT VC
xu0_0 d0 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one LSB, as xr0
xu1_0 d1 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 2 units of its bit, as xr0
xu1_1 d1 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 2 units of its bit, as xr0
xu2_0 d2 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 4 units of its bit, as xr0
xu2_1 d2 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 4 units of its bit, as xr0
xu2_2 d2 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 4 units of its bit, as xr0
xu2_3 d2 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 4 units of its bit, as xr0
xu3_0 d3 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 8 units of its bit, as xr0
xu3_1 d3 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 8 units of its bit, as xr0
xu3_2 d3 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 8 units of its bit, as xr0
xu3_3 d3 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 8 units of its bit, as xr0
xu3_4 d3 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 8 units of its bit, as xr0
xu3_5 d3 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 8 units of its bit, as xr0
xu3_6 d3 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 8 units of its bit, as xr0
xu3_7 d3 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 8 units of its bit, as xr0
xu4_0 d4 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 16 units of its bit, as xr0
xu4_1 d4 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 16 units of its bit, as xr0
xu4_2 d4 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 16 units of its bit, as xr0
xu4_3 d4 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 16 units of its bit, as xr0
xu4_4 d4 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 16 units of its bit, as xr0
xu4_5 d4 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 16 units of its bit, as xr0
xu4_6 d4 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 16 units of its bit, as xr0
xu4_7 d4 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 16 units of its bit, as xr0
xu4_8 d4 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 16 units of its bit, as xr0
xu4_9 d4 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 16 units of its bit, as xr0
xu4_10 d4 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 16 units of its bit, as xr0
xu4_11 d4 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 16 units of its bit, as xr0
xu4_12 d4 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 16 units of its bit, as xr0
xu4_13 d4 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 16 units of its bit, as xr0
xu4_14 d4 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 16 units of its bit, as xr0
xu4_15 d4 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one of 16 units of its bit, as xr0

* SWITCHES
xs0 vc trim0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ L 1 keeps off leakage near 1 pA at ff_hot
xs1 vc trim1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xs0
xs2 vc trim2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xs0
xs3 vc trim3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xs0
xs4 vc trim4 d4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice xs0, 2 mV drop at 260 nA
.ends trim_dac
