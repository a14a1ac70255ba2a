.subckt pair tail tap vc ndiode

* INPUTS
xma ndiode tap sa tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ W/L 20 keeps VSG under 0.9 V at ss_cold, 5 um2 for 2.6 mV sigma
xmb vc vc sb tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matched to xma

* DIFFUSERS
* Each source reaches the tail through one diffuser gated by the tap and one by vc, so the
* degeneration follows the pair's common mode along the ladder. Total strength equals the input's,
* the smallest worst two-spot error over the corners on the pair's own transfer curves.
xda1 sa tap tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ W/L 10, half the input's, set by tools/diffuser_sweep.py
xda2 sa vc tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ W/L 10, half the input's, set by tools/diffuser_sweep.py
xdb1 sb tap tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ W/L 10, half the input's, set by tools/diffuser_sweep.py
xdb2 sb vc tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ W/L 10, half the input's, set by tools/diffuser_sweep.py

* WIRING
cw_tail tail 0 20f  $ wire and n-well estimate, about 150 um2 of well
.ends pair
