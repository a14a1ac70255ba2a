Icentra window rejection, a stray spot outside a window written over the serial port
.param iph=50n stray=90n rise=1u
.param t_stray=40u t_write=100u t_move=160u
.csparam t_ninth={t_write+425n}
.include cells/centroid.spice
.include benches/centroid_wires.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vfirst first 0 0.250
rfirst first vb_first 100
vlast last 0 0.475
rlast last vb_last 100
ibias 0 ibias 1u
rbias ibias 0 100meg

* TRIM AT MID-SCALE
vhigh high 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 high 1k

* SERIAL PORT
* One frame at 20 MHz writes pixels 5 to 11 with the window on: codes 4 and 10, bits
* 0100 1010 1. sdi changes on sclk's falling edges and the ninth rising edge is at t_write+425n.
vrst rst_n 0 pwl(0 0 1u 0 1.002u {vdd})
vcs cs_n 0 pwl(0 {vdd} {t_write} {vdd} {t_write+2n} 0 {t_write+475n} 0 {t_write+477n} {vdd})
vsclk sclk 0 pulse(0 {vdd} {t_write+25n} 2n 2n 23n 50n 9)
vsdi sdi 0 pwl(0 0 {t_write+50n} 0 {t_write+52n} {vdd} {t_write+100n} {vdd} {t_write+102n} 0
+ {t_write+200n} 0 {t_write+202n} {vdd} {t_write+250n} {vdd} {t_write+252n} 0
+ {t_write+300n} 0 {t_write+302n} {vdd} {t_write+350n} {vdd} {t_write+352n} 0
+ {t_write+400n} 0 {t_write+402n} {vdd} {t_write+500n} {vdd} {t_write+502n} 0)

* WINDOW LOGIC
* Icarus runs rtl/window.sv through the shim, compiled by the control section before the
* transient. Undefined outputs sit at mid-rail, so a logic that never leaves reset shows.
aserial [rst_n cs_n sclk sdi] [rst_d cs_d sclk_d sdi_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
alogic [rst_d cs_d sclk_d sdi_d] [en16_d en15_d en14_d en13_d en12_d en11_d en10_d en9_d
+ en8_d en7_d en6_d en5_d en4_d en3_d en2_d en1_d sdo_d] window_logic
.model window_logic d_cosim simulation="ivlng" sim_args=["window_cosim.vvp"]
aenable [en1_d en2_d en3_d en4_d en5_d en6_d en7_d en8_d en9_d en10_d en11_d en12_d en13_d
+ en14_d en15_d en16_d sdo_d] [enl1 enl2 enl3 enl4 enl5 enl6 enl7 enl8 enl9 enl10 enl11
+ enl12 enl13 enl14 enl15 enl16 sdo] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=3n t_fall=3n
ren1 enl1 en1 1k
ren2 enl2 en2 1k
ren3 enl3 en3 1k
ren4 enl4 en4 1k
ren5 enl5 en5 1k
ren6 enl6 en6 1k
ren7 enl7 en7 1k
ren8 enl8 en8 1k
ren9 enl9 en9 1k
ren10 enl10 en10 1k
ren11 enl11 en11 1k
ren12 enl12 en12 1k
ren13 enl13 en13 1k
ren14 enl14 en14 1k
ren15 enl15 en15 1k
ren16 enl16 en16 1k
csdo sdo 0 5p

* CHANNEL
xdut ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 vb_first vb_last vc out oe trim0 trim1 trim2 trim3 trim4 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 ibias vdd 0 centroid
roe oe high 1k
cout out 0 10p
cload vc 0 1p

* PHOTODIODES
* Pixel 8 is lit throughout. The stray spot comes on at pixel 15 and later moves to pixel 1.
iph1 ph1 0 pwl(0 0 {t_move} 0 {t_move+rise} {stray})
cph1 ph1 0 200f
iph2 ph2 0 dc 0
cph2 ph2 0 200f
iph3 ph3 0 dc 0
cph3 ph3 0 200f
iph4 ph4 0 dc 0
cph4 ph4 0 200f
iph5 ph5 0 dc 0
cph5 ph5 0 200f
iph6 ph6 0 dc 0
cph6 ph6 0 200f
iph7 ph7 0 dc 0
cph7 ph7 0 200f
iph8 ph8 0 dc {iph}
cph8 ph8 0 200f
iph9 ph9 0 dc 0
cph9 ph9 0 200f
iph10 ph10 0 dc 0
cph10 ph10 0 200f
iph11 ph11 0 dc 0
cph11 ph11 0 200f
iph12 ph12 0 dc 0
cph12 ph12 0 200f
iph13 ph13 0 dc 0
cph13 ph13 0 200f
iph14 ph14 0 dc 0
cph14 ph14 0 200f
iph15 ph15 0 pwl(0 0 {t_stray} 0 {t_stray+rise} {stray} {t_move} {stray} {t_move+rise} 0)
cph15 ph15 0 200f
iph16 ph16 0 dc 0
cph16 ph16 0 200f

.control
set num_threads=1
shell iverilog -g2012 -o window_cosim.vvp $ROOT/rtl/window.sv $ROOT/benches/window_cosim.sv
save v(vc) v(en8) v(en15) v(en1)
tran 0.1u 220u 0 0.5u

* READINGS
* Each is the mean of the last 5 us of its step, converted to pixels.
meas tran vc_alone avg v(vc) from=35u to=40u
meas tran vc_before avg v(vc) from=95u to=100u
meas tran vc_after avg v(vc) from=155u to=160u
meas tran vc_moved avg v(vc) from=215u to=220u
let alone_px = 1 + 15 * (vc_alone - 0.250) / 0.225
let before_write_px = 1 + 15 * (vc_before - 0.250) / 0.225
let after_write_px = 1 + 15 * (vc_after - 0.250) / 0.225
let stray_on_1_px = 1 + 15 * (vc_moved - 0.250) / 0.225
let worst_shift_px = max(abs(after_write_px - alone_px), abs(stray_on_1_px - alone_px))

* SETTLING
* Timed from the ninth rising edge of sclk, which applies the frame.
let position = 1 + 15 * (v(vc) - 0.250) / 0.225
let distance = abs(position - after_write_px)
meas tran t_settled when distance=0.1 cross=last from=100u to=160u
let settle_us = (t_settled - t_ninth) * 1e6

* ENABLES
meas tran en8_after_v find v(en8) at=150u
meas tran en15_after_v find v(en15) at=150u
meas tran en1_after_v find v(en1) at=150u

print alone_px before_write_px after_write_px stray_on_1_px worst_shift_px settle_us

* WAVEFORM FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
linearize v(vc)
wrdata window_rejection.txt v(vc)
.endc
.end
