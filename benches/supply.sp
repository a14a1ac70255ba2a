Icentra supply current, every pixel at 10 nA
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

* CHANNEL
xdut ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 vb_first vb_last vc trim0 trim1 trim2 trim3 trim4 ibias vdd 0 centroid
cload vc 0 1p

* PHOTODIODES
iph1 ph1 0 pwl(0 0 1u 10n)
cph1 ph1 0 200f
iph2 ph2 0 pwl(0 0 1u 10n)
cph2 ph2 0 200f
iph3 ph3 0 pwl(0 0 1u 10n)
cph3 ph3 0 200f
iph4 ph4 0 pwl(0 0 1u 10n)
cph4 ph4 0 200f
iph5 ph5 0 pwl(0 0 1u 10n)
cph5 ph5 0 200f
iph6 ph6 0 pwl(0 0 1u 10n)
cph6 ph6 0 200f
iph7 ph7 0 pwl(0 0 1u 10n)
cph7 ph7 0 200f
iph8 ph8 0 pwl(0 0 1u 10n)
cph8 ph8 0 200f
iph9 ph9 0 pwl(0 0 1u 10n)
cph9 ph9 0 200f
iph10 ph10 0 pwl(0 0 1u 10n)
cph10 ph10 0 200f
iph11 ph11 0 pwl(0 0 1u 10n)
cph11 ph11 0 200f
iph12 ph12 0 pwl(0 0 1u 10n)
cph12 ph12 0 200f
iph13 ph13 0 pwl(0 0 1u 10n)
cph13 ph13 0 200f
iph14 ph14 0 pwl(0 0 1u 10n)
cph14 ph14 0 200f
iph15 ph15 0 pwl(0 0 1u 10n)
cph15 ph15 0 200f
iph16 ph16 0 pwl(0 0 1u 10n)
cph16 ph16 0 200f

.control
set num_threads=1
save i(vdd) v(vc)
tran 0.5u 400u
meas tran isupply avg i(vdd) from=300u to=400u
let idd_ua = (-isupply - 16*10n)*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
