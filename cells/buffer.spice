.subckt buffer in out oe pbuf vdd vss

* BIAS
xm0 pbuf pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode for the bias block's 1 uA branch, sized as its PMOS diode
xm7 cs pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 32 uA tail, so the 7.2 pC that a sampling capacitor brings back from vdd is taken out within a 1 us sample

* INPUT PAIR
* Low-Vt devices, because a standard PMOS needs 1.1 to 1.2 V of VSG at these currents and
* leaves the tail no headroom at 1.71 V with vC at 0.475 V. Each finger is an instance of its
* own, because the kit draws one mismatch value an instance whatever its m. Eight 32 um2
* fingers a side hold the offset near 1.2 mV sigma, and L 2 keeps the pair fast, so that the
* charge its gates return to vC in a sampling kick comes back within the sample.
*
* The pair sits in its own well, held by a follower of vC of its own (M13) at the level of cs.
* With the well on vdd the gate-to-body capacitance put 350 fF on vC and cost 14 % of the
* bandwidth. With the well on cs it followed vC, but every sampling kick that turns the
* feedback side off lifts cs, and the whole gate then coupled the kick onto vC.
xm1a mir in cs well sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ vC side, near weak inversion at 2 uA a finger
xm1b mir in cs well sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xm1a
xm1c mir in cs well sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xm1a
xm1d mir in cs well sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xm1a
xm1e mir in cs well sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xm1a
xm1f mir in cs well sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xm1a
xm1g mir in cs well sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xm1a
xm1h mir in cs well sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xm1a
xm2a drv drv cs well sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ feedback side, matched to M1
xm2b drv drv cs well sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xm2a
xm2c drv drv cs well sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xm2a
xm2d drv drv cs well sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xm2a
xm2e drv drv cs well sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xm2a
xm2f drv drv cs well sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xm2a
xm2g drv drv cs well sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xm2a
xm2h drv drv cs well sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xm2a

* LOAD
* Low-Vt NMOS in weak inversion hold the mirror node at 0.42 to 0.49 V, below cs even with vC
* at 0.25 V at ff_hot, and close to the output, so the pair's drains see nearly equal voltages.
* M4 is 2.5 % wider than M3 to cancel what is left of the pair's channel-length modulation at
* mid-ladder (1.5 mV at equal widths).
xm3a mir mir vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ mirror diode, four 64 um2 fingers
xm3b mir mir vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xm3a
xm3c mir mir vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xm3a
xm3d mir mir vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xm3a
xm4a drv mir vss vss sky130_fd_pr__nfet_01v8_lvt w=16.4 l=4 ad=4.756 as=4.756 pd=33.38 ps=33.38  $ mirror output
xm4b drv mir vss vss sky130_fd_pr__nfet_01v8_lvt w=16.4 l=4 ad=4.756 as=4.756 pd=33.38 ps=33.38  $ as xm4a
xm4c drv mir vss vss sky130_fd_pr__nfet_01v8_lvt w=16.4 l=4 ad=4.756 as=4.756 pd=33.38 ps=33.38  $ as xm4a
xm4d drv mir vss vss sky130_fd_pr__nfet_01v8_lvt w=16.4 l=4 ad=4.756 as=4.756 pd=33.38 ps=33.38  $ as xm4a

* COMPENSATION
xm5a vdd drv vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ gate capacitor, about 0.85 pF, holds the loop's pole on drv while the line is off
xm5b vdd drv vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as xm5a

* WELL FOLLOWER
xm14 well pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA, as the diode
xm13 vss in well well sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ one pair finger at half its current, so the well sits about 20 mV under cs

* OUTPUT SWITCH
* drv carries the feedback and is always driven, so the loop stays closed while the line
* belongs to another channel. The line stays below 0.9 V even when the sampling capacitor
* comes back from vdd, so an NMOS pass is enough.
xm8 oeb oe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.172 as=0.172 pd=1.66 ps=1.66  $ the pin drives one least-size inverter
xm9 oeb oe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.172 as=0.172 pd=1.66 ps=1.66  $ M8's pull-up, least size
xm10 pass oeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.172 as=0.172 pd=1.66 ps=1.66  $ second inverter, least size, it only swings M12's gate
xm11 pass oeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.172 as=0.172 pd=1.66 ps=1.66  $ second inverter's pull-up, least size
xm12 drv pass out vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.344 as=0.344 pd=2.5 ps=2.5  $ about 1 kohm at 0.4 V; at 0.42 a sample of the line near 0.42 V after a kick from vdd needed 1.005 us at ss_cold

.ends buffer
