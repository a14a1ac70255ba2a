Icentra disabled pixel leak, a shut pixel under 100 nA beside a lone 1 nA spot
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

* PIXELS 1 AND 16 SHUT
ren1 en1 0 1k
ren2 en2 high 1k
ren3 en3 high 1k
ren4 en4 high 1k
ren5 en5 high 1k
ren6 en6 high 1k
ren7 en7 high 1k
ren8 en8 high 1k
ren9 en9 high 1k
ren10 en10 high 1k
ren11 en11 high 1k
ren12 en12 high 1k
ren13 en13 high 1k
ren14 en14 high 1k
ren15 en15 high 1k
ren16 en16 0 1k

* CHANNEL
xdut ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 vb_first vb_last vc out oe trim0 trim1 trim2 trim3 trim4 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 ibias vdd 0 centroid
roe oe high 1k
cout out 0 10p
cload vc 0 1p

* PHOTODIODES
iph1 ph1 0 pwl(0 0 4500u 0 4501u 100n)
cph1 ph1 0 200f
iph2 ph2 0 dc 0
cph2 ph2 0 200f
iph3 ph3 0 dc 0
cph3 ph3 0 200f
iph4 ph4 0 pwl(0 1n 2999u 1n 3000u 0)
cph4 ph4 0 200f
iph5 ph5 0 dc 0
cph5 ph5 0 200f
iph6 ph6 0 dc 0
cph6 ph6 0 200f
iph7 ph7 0 dc 0
cph7 ph7 0 200f
iph8 ph8 0 dc 0
cph8 ph8 0 200f
iph9 ph9 0 dc 0
cph9 ph9 0 200f
iph10 ph10 0 dc 0
cph10 ph10 0 200f
iph11 ph11 0 dc 0
cph11 ph11 0 200f
iph12 ph12 0 dc 0
cph12 ph12 0 200f
iph13 ph13 0 pwl(0 0 2999u 0 3000u 1n)
cph13 ph13 0 200f
iph14 ph14 0 dc 0
cph14 ph14 0 200f
iph15 ph15 0 dc 0
cph15 ph15 0 200f
iph16 ph16 0 pwl(0 0 1500u 0 1501u 100n 2999u 100n 3000u 0)
cph16 ph16 0 200f

* Each shut pixel is lit 1.5 ms after the spot settles beside it, and the spot's reading is
* taken just before and at the end of the shut pixel's light.
.control
set num_threads=1
save v(vc)
tran 2u 6000u
meas tran dark16 find v(vc) at=1496u
meas tran lit16 find v(vc) at=2996u
meas tran dark1 find v(vc) at=4496u
meas tran lit1 find v(vc) at=5996u
let spot4_dark_px = 1+15*(dark16-0.250)/0.225
let spot13_dark_px = 1+15*(dark1-0.250)/0.225
let shift16 = 15*abs(lit16-dark16)/0.225
let shift1 = 15*abs(lit1-dark1)/0.225
echo "spot4_px = $&spot4_dark_px"
echo "spot13_px = $&spot13_dark_px"
echo "shift_pixel16_px = $&shift16"
echo "shift_pixel1_px = $&shift1"
let worst = shift16
if shift1 > worst
  let worst = shift1
end
echo "shift_px = $&worst"
.endc
.end
