Icentra core alone, tails k and k+1 at 40 nA each, k from 1 to 15
.include cells/core.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vfirst first 0 0.250
rfirst first vb_first 100
vlast last 0 0.475
rlast last vb_last 100

* CORE
* vcd joins vc here, as at the top level. ndiode carries the summer's diode alone, so the
* mirror is balanced without the DAC.
xdut tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11 tail12 tail13 tail14 tail15 tail16 vb_first vb_last vc vc ndiode 0 core
cload vc 0 1p

* TAIL SOURCES
* Each tail is fed by a PMOS mirror of four 3/3 copies from one 3/3 diode, so the core sees
* the output impedance and capacitance of the photodiode mirror's copy. A dark reference
* lets its diode rise to vdd and its copy turn off.
iref1 g1 0 pwl(0 10n 149u 10n 150u 0)
xd1 g1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc1 tail1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
iref2 g2 0 pwl(0 10n 299u 10n 300u 0)
xd2 g2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc2 tail2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
iref3 g3 0 pwl(0 0 149u 0 150u 10n 449u 10n 450u 0)
xd3 g3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc3 tail3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
iref4 g4 0 pwl(0 0 299u 0 300u 10n 599u 10n 600u 0)
xd4 g4 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc4 tail4 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
iref5 g5 0 pwl(0 0 449u 0 450u 10n 749u 10n 750u 0)
xd5 g5 g5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc5 tail5 g5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
iref6 g6 0 pwl(0 0 599u 0 600u 10n 899u 10n 900u 0)
xd6 g6 g6 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc6 tail6 g6 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
iref7 g7 0 pwl(0 0 749u 0 750u 10n 1049u 10n 1050u 0)
xd7 g7 g7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc7 tail7 g7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
iref8 g8 0 pwl(0 0 899u 0 900u 10n 1199u 10n 1200u 0)
xd8 g8 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc8 tail8 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
iref9 g9 0 pwl(0 0 1049u 0 1050u 10n 1349u 10n 1350u 0)
xd9 g9 g9 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc9 tail9 g9 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
iref10 g10 0 pwl(0 0 1199u 0 1200u 10n 1499u 10n 1500u 0)
xd10 g10 g10 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc10 tail10 g10 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
iref11 g11 0 pwl(0 0 1349u 0 1350u 10n 1649u 10n 1650u 0)
xd11 g11 g11 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc11 tail11 g11 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
iref12 g12 0 pwl(0 0 1499u 0 1500u 10n 1799u 10n 1800u 0)
xd12 g12 g12 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc12 tail12 g12 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
iref13 g13 0 pwl(0 0 1649u 0 1650u 10n 1949u 10n 1950u 0)
xd13 g13 g13 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc13 tail13 g13 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
iref14 g14 0 pwl(0 0 1799u 0 1800u 10n 2099u 10n 2100u 0)
xd14 g14 g14 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc14 tail14 g14 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
iref15 g15 0 pwl(0 0 1949u 0 1950u 10n)
xd15 g15 g15 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc15 tail15 g15 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
iref16 g16 0 pwl(0 0 2099u 0 2100u 10n)
xd16 g16 g16 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc16 tail16 g16 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
set num_threads=1
save v(vc)
tran 0.5u 2250u
echo "centroid_ends vb_first=2.50000e-01 vb_last=4.75000e-01"
let k = 1
while k <= 15
  let tk = k*150u - 2u
  meas tran vck find v(vc) at=$&tk
  let kn = k + 1
  echo "centroid_step $&k vc=$&vck lit=$&k:4.00000e-08,$&kn:4.00000e-08"
  let k = k + 1
end
.endc
.end
