.subckt buffer in out oe pbuf vdd vss

* BIAS
xm0 pbuf pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode for the bias block's 1 uA branch, sized as its PMOS diode
xm7 cs pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 uA tail; the sampling kick of 7.2 pC must be taken back well inside the 2 us sample

* INPUT PAIR
* Low-Vt devices, because a standard PMOS needs 1.1 to 1.2 V of VSG at these currents and
* leaves the tail no headroom at 1.71 V with vC at 0.475 V. Each finger is an instance of its
* own, because the kit draws one mismatch value an instance whatever its m. Eight 32 um2
* fingers a side hold the offset near 1 mV sigma, and L 2 keeps the pair fast, so that the
* charge its gates return to vC in a sampling kick comes back within the sample.
xm1a mir in cs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ vC side, weak inversion at 1 uA a finger
xm1b mir in cs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1c mir in cs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1d mir in cs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1e mir in cs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1f mir in cs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1g mir in cs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1h mir in cs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2a drv drv cs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ feedback side, matched to M1
xm2b drv drv cs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2c drv drv cs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2d drv drv cs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2e drv drv cs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2f drv drv cs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2g drv drv cs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2h drv drv cs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* LOAD
* Weak-inversion NMOS hold the mirror node near 0.55 V, close to the output, so the pair's
* drains see nearly equal voltages. M4 is 4.7 % wider than M3 to cancel what is left of the
* pair's channel-length modulation at mid-ladder (4 mV at equal widths).
xm3a mir mir vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ mirror diode, four 64 um2 fingers
xm3b mir mir vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3c mir mir vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3d mir mir vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4a drv mir vss vss sky130_fd_pr__nfet_01v8 w=16.75 l=4 ad=4.86 as=4.86 pd=34.08 ps=34.08  $ mirror output
xm4b drv mir vss vss sky130_fd_pr__nfet_01v8 w=16.75 l=4 ad=4.86 as=4.86 pd=34.08 ps=34.08
xm4c drv mir vss vss sky130_fd_pr__nfet_01v8 w=16.75 l=4 ad=4.86 as=4.86 pd=34.08 ps=34.08
xm4d drv mir vss vss sky130_fd_pr__nfet_01v8 w=16.75 l=4 ad=4.86 as=4.86 pd=34.08 ps=34.08

* COMPENSATION
xm5a vdd drv vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ gate capacitor, about 0.85 pF, holds the loop's pole on drv while the line is off
xm5b vdd drv vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* OUTPUT SWITCH
* drv carries the feedback and is always driven, so the loop stays closed while the line
* belongs to another channel. The line stays below 0.9 V even when the sampling capacitor
* comes back from vdd, so an NMOS pass is enough.
xm8 oeb oe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.172 as=0.172 pd=1.66 ps=1.66  $ the pin drives one least-size inverter
xm9 oeb oe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.172 as=0.172 pd=1.66 ps=1.66
xm10 pass oeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.172 as=0.172 pd=1.66 ps=1.66
xm11 pass oeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.172 as=0.172 pd=1.66 ps=1.66
xm12 drv pass out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 1 kohm on at 0.4 V, well under the line's 10 pF at the 2 us sample

.ends buffer
