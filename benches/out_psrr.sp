Icentra supply rejection at out, uniform 10 nA light
.include cells/centroid.spice
.include benches/centroid_wires.spice

* SUPPLY AND REFERENCES
vdd vdd 0 dc {vdd} ac 1
vfirst first 0 0.250
rfirst first vb_first 100
vlast last 0 0.475
rlast last vb_last 100
ibias 0 ibias 1u
rbias ibias 0 100meg

* TRIM AT MID-SCALE
* The trim bits, the enables and oe are tied to vdd itself, as logic on that supply would be.
vhigh high vdd 0
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 high 1k

* WINDOW OFF
ren1 en1 high 1k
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
ren16 en16 high 1k

* CHANNEL
xdut ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 vb_first vb_last vc out oe trim0 trim1 trim2 trim3 trim4 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 ibias vdd 0 centroid
roe oe high 1k
cout out 0 10p
cload vc 0 1p

* PHOTODIODES
iph1 ph1 0 dc 10n
cph1 ph1 0 200f
iph2 ph2 0 dc 10n
cph2 ph2 0 200f
iph3 ph3 0 dc 10n
cph3 ph3 0 200f
iph4 ph4 0 dc 10n
cph4 ph4 0 200f
iph5 ph5 0 dc 10n
cph5 ph5 0 200f
iph6 ph6 0 dc 10n
cph6 ph6 0 200f
iph7 ph7 0 dc 10n
cph7 ph7 0 200f
iph8 ph8 0 dc 10n
cph8 ph8 0 200f
iph9 ph9 0 dc 10n
cph9 ph9 0 200f
iph10 ph10 0 dc 10n
cph10 ph10 0 200f
iph11 ph11 0 dc 10n
cph11 ph11 0 200f
iph12 ph12 0 dc 10n
cph12 ph12 0 200f
iph13 ph13 0 dc 10n
cph13 ph13 0 200f
iph14 ph14 0 dc 10n
cph14 ph14 0 200f
iph15 ph15 0 dc 10n
cph15 ph15 0 200f
iph16 ph16 0 dc 10n
cph16 ph16 0 200f

* Transfer from vdd to out at two frequencies, divided by the ladder's 15 mV a pixel
.control
set num_threads=1
save v(out) v(vc)
ac lin 1 1k 1k
let psrr_1k_px_per_v = mag(v(out))/(0.225/15)
let psrr_vc_1k_px_per_v = mag(v(vc))/(0.225/15)
echo "psrr_1k_px_per_v = $&psrr_1k_px_per_v"
echo "psrr_vc_1k_px_per_v = $&psrr_vc_1k_px_per_v"
ac lin 1 100k 100k
let psrr_100k_px_per_v = mag(v(out))/(0.225/15)
let psrr_vc_100k_px_per_v = mag(v(vc))/(0.225/15)
echo "psrr_100k_px_per_v = $&psrr_100k_px_per_v"
echo "psrr_vc_100k_px_per_v = $&psrr_vc_100k_px_per_v"
.endc
.end
