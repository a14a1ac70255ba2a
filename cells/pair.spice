.subckt pair tail tap vc ndiode vcd

* INPUTS
xma ndiode tap sa tail sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ W/L 20 keeps VSG under 0.9 V at ss_cold; L 1 halves the DIBL gain error of L 0.5, 1.3 mV sigma
xmb vcd vc sb tail sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58     $ matched to xma; drain on its own pin, joined to vc one level up

* DIFFUSERS
* Each source reaches the tail through one diffuser gated by the tap and one by vc, so the
* degeneration follows the pair's common mode along the ladder. The strength (1.5 times the
* input's in all) gives the smallest worst two-spot error over the corners on the pair's own
* transfer curves (tools/diffuser_sweep.py).
xda1 sa tap tail tail sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ W/L 15, L of the input class
xda2 sa vc tail tail sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58   $ W/L 15
xdb1 sb tap tail tail sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ W/L 15
xdb2 sb vc tail tail sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58   $ W/L 15
.ends pair
