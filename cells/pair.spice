.subckt pair tail tap vc ndiode

* INPUTS
xma ndiode tap sa tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ W/L 20 keeps VSG under 0.9 V at ss_cold, 5 um2 for 2.6 mV sigma
xmb vc vc sb tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matched to xma

* DIFFUSERS
* Each source reaches the tail through one diffuser gated by the tap and one by vc, so the
* degeneration follows the pair's common mode along the ladder. Total strength equals the input's.
xda1 sa tap tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ W/L 10, half the input's
xda2 sa vc tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ W/L 10, half the input's
xdb1 sb tap tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ W/L 10, half the input's
xdb2 sb vc tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ W/L 10, half the input's

* WIRING
cw_tail tail 0 20f  $ wire and n-well estimate, about 150 um2 of well
.ends pair
