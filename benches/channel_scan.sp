Icentra whole channel drawn, one 10 nA spot stepped across the sixteen pixels
.param tstep=150u
.include cells/centroid.spice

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
iph1 ph1 0 pwl(0 10n {tstep-1u} 10n {tstep} 0)
cph1 ph1 0 200f
iph2 ph2 0 pulse(0 10n {1*tstep} 1u 1u {tstep-1u} 1)
cph2 ph2 0 200f
iph3 ph3 0 pulse(0 10n {2*tstep} 1u 1u {tstep-1u} 1)
cph3 ph3 0 200f
iph4 ph4 0 pulse(0 10n {3*tstep} 1u 1u {tstep-1u} 1)
cph4 ph4 0 200f
iph5 ph5 0 pulse(0 10n {4*tstep} 1u 1u {tstep-1u} 1)
cph5 ph5 0 200f
iph6 ph6 0 pulse(0 10n {5*tstep} 1u 1u {tstep-1u} 1)
cph6 ph6 0 200f
iph7 ph7 0 pulse(0 10n {6*tstep} 1u 1u {tstep-1u} 1)
cph7 ph7 0 200f
iph8 ph8 0 pulse(0 10n {7*tstep} 1u 1u {tstep-1u} 1)
cph8 ph8 0 200f
iph9 ph9 0 pulse(0 10n {8*tstep} 1u 1u {tstep-1u} 1)
cph9 ph9 0 200f
iph10 ph10 0 pulse(0 10n {9*tstep} 1u 1u {tstep-1u} 1)
cph10 ph10 0 200f
iph11 ph11 0 pulse(0 10n {10*tstep} 1u 1u {tstep-1u} 1)
cph11 ph11 0 200f
iph12 ph12 0 pulse(0 10n {11*tstep} 1u 1u {tstep-1u} 1)
cph12 ph12 0 200f
iph13 ph13 0 pulse(0 10n {12*tstep} 1u 1u {tstep-1u} 1)
cph13 ph13 0 200f
iph14 ph14 0 pulse(0 10n {13*tstep} 1u 1u {tstep-1u} 1)
cph14 ph14 0 200f
iph15 ph15 0 pulse(0 10n {14*tstep} 1u 1u {tstep-1u} 1)
cph15 ph15 0 200f
iph16 ph16 0 pulse(0 10n {15*tstep} 1u 1u {tstep-1u} 1)
cph16 ph16 0 200f

.control
set num_threads=1
save v(vc)
tran 0.5u 2.4m
echo "centroid_ends vb_first=2.50000e-01 vb_last=4.75000e-01"
let k = 1
while k <= 16
  let tk = k*150u - 2u
  meas tran vck find v(vc) at=$&tk
  echo "centroid_step $&k vc=$&vck lit=$&k:1.00000e-08"
  echo "vc_$&k = $&vck"
  let k = k + 1
end
.endc
.end
