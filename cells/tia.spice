.subckt tia ph tail en vref nbias ncas vdd vss

* FIRST STAGE
* The load is a diode in the same PMOS as M5, so the stage current follows iph (about
* 8 iph) and its output pole follows gm5. M1's drain goes straight to vdd, because
* only the M2 side needs a load.
xm1 vdd ph src vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two 2 um fingers, interdigitated with M2; gm/id near 22 at 1 uA, 4 um2 keeps the gate on ph to a few fF
xm2 gate vref src vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to M1
xm4 gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ W/L 8 against M5's 1, so M2 stays under the 2 uA tail at 100 nA; four 2 um fingers as drawn, 6 deg more margin than one 8 um finger in the kit's models

* TAIL
xm7 src ncas nt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode, twice the bias reference cascode
xm8 nt nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 uA source, twice the bias reference

* OUTPUT AND COPY
xm5 ph gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 9 um2 for the copy-ratio budget; gm/id near 20, weak inversion up to 100 nA
xm6a copy gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ M6 quarter, sized as M5; m = 4 sets the vc pole gm for the 50 kHz stretch
xm6b copy gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ M6 quarter, a separate instance so that its mismatch is drawn on its own
xm6c copy gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ M6 quarter
xm6d copy gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ M6 quarter

* DARK CLAMP
* Without these, a dark pixel's ph floats up to vdd, and the first light must pull it back
* by 0.35 to 0.7 V before M5 conducts (up to 150 us at 1 nA). M11 feeds the first-stage
* output with a few nA, so M4, M5 and M6 are off once M2 carries less than that, and M12
* holds a dark ph at that level, 20 to 45 mV above its level at 1 nA. Lit, M2 carries
* 8 iph plus the leaker, and M12 takes under 1 pA from ph.
xm9 lk nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ leaker reference, about 35 nA from the tail bias
xm10 lk lk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ leaker mirror diode
xm11 gate lk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ leaker; L 8 gives 3.5 to 8 nA over the corners, near M2's 8 nA at 1 nA
xm12 ph ph vref vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ clamp; W 0.5, because the models fail to converge at 0.42/20 at ss_cold

* PIXEL ENABLE
* The copy is steered at M6's drains, never at its gates, so M5 and M6 stay biased while the
* pixel is shut and it returns as soon as the tail recharges. The tail sits 1.0 to 1.2 V up at
* 10 nA, so M13 is strongly on with its gate at 0 V, and M14's gate is 0.5 V or more above its
* source while the pixel counts.
xm13 copy enb tail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.344 as=0.344 pd=2.5 ps=2.5  $ to the tail; 400 nA at 100 nA drops under 10 mV, L 0.5 keeps its leakage off a dark tail
xm14 copy en vss vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.344 as=0.344 pd=2.5 ps=2.5  $ to vss, sized as M13
xm15 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.172 as=0.172 pd=1.66 ps=1.66  $ local inverter, least size, it only swings M13's gate
xm16 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.172 as=0.172 pd=1.66 ps=1.66  $ local inverter

.ends tia
