Icentra centroid loop gain at vC, uniform light
.param iph=10n

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vfirst first 0 0.250
rfirst first vb_first 100
vlast last 0 0.475
rlast last vb_last 100
ibias 0 ibias 1u
rbias ibias 0 100meg

* TRIM AT CODE 16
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

* PHOTODIODES
iph1 ph1 0 {iph}
cph1 ph1 0 200f
iph2 ph2 0 {iph}
cph2 ph2 0 200f
iph3 ph3 0 {iph}
cph3 ph3 0 200f
iph4 ph4 0 {iph}
cph4 ph4 0 200f
iph5 ph5 0 {iph}
cph5 ph5 0 200f
iph6 ph6 0 {iph}
cph6 ph6 0 200f
iph7 ph7 0 {iph}
cph7 ph7 0 200f
iph8 ph8 0 {iph}
cph8 ph8 0 200f
iph9 ph9 0 {iph}
cph9 ph9 0 200f
iph10 ph10 0 {iph}
cph10 ph10 0 200f
iph11 ph11 0 {iph}
cph11 ph11 0 200f
iph12 ph12 0 {iph}
cph12 ph12 0 200f
iph13 ph13 0 {iph}
cph13 ph13 0 200f
iph14 ph14 0 {iph}
cph14 ph14 0 200f
iph15 ph15 0 {iph}
cph15 ph15 0 200f
iph16 ph16 0 {iph}
cph16 ph16 0 200f

* CHANNEL
* The centroid level is written out here, with the core's vc gates on their own node
* vcg. The core's vc-side drains, the summer's output, the DAC and the load stay on vc.
xbias ibias vref nbias ncas pbuf vdd 0 bias
xbuf vc out oe pbuf vdd 0 buffer
roe oe high 1k
cout out 0 10p
xtia1 ph1 tail1 en1 vref nbias ncas vdd 0 tia
xtia2 ph2 tail2 en2 vref nbias ncas vdd 0 tia
xtia3 ph3 tail3 en3 vref nbias ncas vdd 0 tia
xtia4 ph4 tail4 en4 vref nbias ncas vdd 0 tia
xtia5 ph5 tail5 en5 vref nbias ncas vdd 0 tia
xtia6 ph6 tail6 en6 vref nbias ncas vdd 0 tia
xtia7 ph7 tail7 en7 vref nbias ncas vdd 0 tia
xtia8 ph8 tail8 en8 vref nbias ncas vdd 0 tia
xtia9 ph9 tail9 en9 vref nbias ncas vdd 0 tia
xtia10 ph10 tail10 en10 vref nbias ncas vdd 0 tia
xtia11 ph11 tail11 en11 vref nbias ncas vdd 0 tia
xtia12 ph12 tail12 en12 vref nbias ncas vdd 0 tia
xtia13 ph13 tail13 en13 vref nbias ncas vdd 0 tia
xtia14 ph14 tail14 en14 vref nbias ncas vdd 0 tia
xtia15 ph15 tail15 en15 vref nbias ncas vdd 0 tia
xtia16 ph16 tail16 en16 vref nbias ncas vdd 0 tia
xcore tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11 tail12 tail13 tail14 tail15 tail16 vb_first vb_last vcg vc ndiode 0 core
xdac ndiode vc trim0 trim1 trim2 trim3 trim4 0 trim_dac

* WIRING
* The top-level wire loads of benches/centroid_wires.spice, on this deck's own nets
cw_nbias nbias 0 12.07f
cw_ncas ncas 0 4.52f
cw_ndiode ndiode 0 15.52f
cw_pbuf pbuf 0 3.36f
cw_tail1 tail1 0 0.84f
cw_tail2 tail2 0 0.57f
cw_tail3 tail3 0 0.57f
cw_tail4 tail4 0 0.57f
cw_tail5 tail5 0 0.57f
cw_tail6 tail6 0 0.57f
cw_tail7 tail7 0 0.57f
cw_tail8 tail8 0 0.57f
cw_tail9 tail9 0 0.57f
cw_tail10 tail10 0 0.57f
cw_tail11 tail11 0 0.57f
cw_tail12 tail12 0 0.57f
cw_tail13 tail13 0 0.57f
cw_tail14 tail14 0 0.57f
cw_tail15 tail15 0 0.57f
cw_tail16 tail16 0 0.57f
cw_vref vref 0 3.94f
cw_vc vc 0 23.66f

* LOAD
cload vc 0 1p

* INJECTION
* Series voltage and shunt current injection (Tian's method). The two runs give the
* break's two-port admittance, and its reverse transmission is taken as passive, so
* T = (y12 - y21)/(y11 + y22 + 2 y21) holds for any impedance ratio at the break.
* T is positive at DC for negative feedback.
vinj vcg vc dc 0 ac 1
iinj 0 vcg dc 0 ac 0

.control
set num_threads=1
save vc vinj#branch

* VOLTAGE INJECTION
ac dec 40 1 100meg
set vrun = $curplot

* CURRENT INJECTION
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1 100meg

* LOOP GAIN
let va = {$vrun}.v(vc)
let ia = {$vrun}.i(vinj)
let vb = v(vc)
let ib = i(vinj)
let y11y12 = ib/vb
let y21y22 = (1 - ib)/vb
let y12 = ia - y11y12*va
let y22 = -ia - y21y22*va
let y11 = y11y12 - y12
let y21 = y21y22 - y22
let loop = (y12 - y21)/(y11 + y22 + 2*y21)
let loop_db = db(loop)
let margin = 180 + 180/pi*cph(loop)
let gain0 = loop_db[0]
echo "dc_gain_db = $&gain0"

* MARGIN
* A failed meas keeps the value it had, so the preset 0 marks a loop that never
* reaches 0 dB, and the run stops with an error instead of printing a margin.
let crossing = 0
meas ac crossing when loop_db=0 fall=1
if crossing = 0
  echo "Error: loop gain never reaches 0 dB between 1 Hz and 100 MHz"
  quit 1
end
meas ac phase_margin find margin at=crossing
echo "ugf_hz = $&crossing"
echo "pm_deg = $&phase_margin"
.endc

.end
