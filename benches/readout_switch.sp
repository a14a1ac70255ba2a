Icentra readout switch, two channels on one line with spots on pixels 3 and 14, oe moved from one to the other and back
.param spot=10n lead=5u hold=20u edge=5n
.include cells/centroid.spice
.include benches/centroid_wires.spice

* SUPPLY AND LINE
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
cline line 0 10p

* OUTPUT ENABLES
* A drives the line from the start, B takes it at lead, A takes it back after hold and B
* once more after another hold. Each oe falls as the other rises.
voe_a oe_drive_a 0 pwl(0 {vdd} {lead} {vdd} {lead+edge} 0 {lead+hold} 0 {lead+hold+edge} {vdd} {lead+2*hold} {vdd} {lead+2*hold+edge} 0)
voe_b oe_drive_b 0 pwl(0 0 {lead} 0 {lead+edge} {vdd} {lead+hold} {vdd} {lead+hold+edge} 0 {lead+2*hold} 0 {lead+2*hold+edge} {vdd})
roe_a oe_drive_a oe_a 1k
roe_b oe_drive_b oe_b 1k

* CHANNEL A, SPOT ON PIXEL 3
vfirst_a first_a 0 0.250
rfirst_a first_a vb_first_a 100
vlast_a last_a 0 0.475
rlast_a last_a vb_last_a 100
ibias_a 0 ibias_a 1u
rbias_a ibias_a 0 100meg
rtrim0_a trim0_a 0 1k
rtrim1_a trim1_a 0 1k
rtrim2_a trim2_a 0 1k
rtrim3_a trim3_a 0 1k
rtrim4_a trim4_a high 1k
ren1_a en1_a high 1k
ren2_a en2_a high 1k
ren3_a en3_a high 1k
ren4_a en4_a high 1k
ren5_a en5_a high 1k
ren6_a en6_a high 1k
ren7_a en7_a high 1k
ren8_a en8_a high 1k
ren9_a en9_a high 1k
ren10_a en10_a high 1k
ren11_a en11_a high 1k
ren12_a en12_a high 1k
ren13_a en13_a high 1k
ren14_a en14_a high 1k
ren15_a en15_a high 1k
ren16_a en16_a high 1k
xdut ph1_a ph2_a ph3_a ph4_a ph5_a ph6_a ph7_a ph8_a ph9_a ph10_a ph11_a ph12_a ph13_a ph14_a ph15_a ph16_a vb_first_a vb_last_a vc line oe_a trim0_a trim1_a trim2_a trim3_a trim4_a en1_a en2_a en3_a en4_a en5_a en6_a en7_a en8_a en9_a en10_a en11_a en12_a en13_a en14_a en15_a en16_a ibias_a vdd 0 centroid
cload_a vc 0 1p
iph1_a ph1_a 0 dc 0
cph1_a ph1_a 0 200f
iph2_a ph2_a 0 dc 0
cph2_a ph2_a 0 200f
iph3_a ph3_a 0 dc {spot}
cph3_a ph3_a 0 200f
iph4_a ph4_a 0 dc 0
cph4_a ph4_a 0 200f
iph5_a ph5_a 0 dc 0
cph5_a ph5_a 0 200f
iph6_a ph6_a 0 dc 0
cph6_a ph6_a 0 200f
iph7_a ph7_a 0 dc 0
cph7_a ph7_a 0 200f
iph8_a ph8_a 0 dc 0
cph8_a ph8_a 0 200f
iph9_a ph9_a 0 dc 0
cph9_a ph9_a 0 200f
iph10_a ph10_a 0 dc 0
cph10_a ph10_a 0 200f
iph11_a ph11_a 0 dc 0
cph11_a ph11_a 0 200f
iph12_a ph12_a 0 dc 0
cph12_a ph12_a 0 200f
iph13_a ph13_a 0 dc 0
cph13_a ph13_a 0 200f
iph14_a ph14_a 0 dc 0
cph14_a ph14_a 0 200f
iph15_a ph15_a 0 dc 0
cph15_a ph15_a 0 200f
iph16_a ph16_a 0 dc 0
cph16_a ph16_a 0 200f

* CHANNEL B, SPOT ON PIXEL 14
vfirst_b first_b 0 0.250
rfirst_b first_b vb_first_b 100
vlast_b last_b 0 0.475
rlast_b last_b vb_last_b 100
ibias_b 0 ibias_b 1u
rbias_b ibias_b 0 100meg
rtrim0_b trim0_b 0 1k
rtrim1_b trim1_b 0 1k
rtrim2_b trim2_b 0 1k
rtrim3_b trim3_b 0 1k
rtrim4_b trim4_b high 1k
ren1_b en1_b high 1k
ren2_b en2_b high 1k
ren3_b en3_b high 1k
ren4_b en4_b high 1k
ren5_b en5_b high 1k
ren6_b en6_b high 1k
ren7_b en7_b high 1k
ren8_b en8_b high 1k
ren9_b en9_b high 1k
ren10_b en10_b high 1k
ren11_b en11_b high 1k
ren12_b en12_b high 1k
ren13_b en13_b high 1k
ren14_b en14_b high 1k
ren15_b en15_b high 1k
ren16_b en16_b high 1k
xdut_b ph1_b ph2_b ph3_b ph4_b ph5_b ph6_b ph7_b ph8_b ph9_b ph10_b ph11_b ph12_b ph13_b ph14_b ph15_b ph16_b vb_first_b vb_last_b vc_b line oe_b trim0_b trim1_b trim2_b trim3_b trim4_b en1_b en2_b en3_b en4_b en5_b en6_b en7_b en8_b en9_b en10_b en11_b en12_b en13_b en14_b en15_b en16_b ibias_b vdd 0 centroid
cload_b vc_b 0 1p
iph1_b ph1_b 0 dc 0
cph1_b ph1_b 0 200f
iph2_b ph2_b 0 dc 0
cph2_b ph2_b 0 200f
iph3_b ph3_b 0 dc 0
cph3_b ph3_b 0 200f
iph4_b ph4_b 0 dc 0
cph4_b ph4_b 0 200f
iph5_b ph5_b 0 dc 0
cph5_b ph5_b 0 200f
iph6_b ph6_b 0 dc 0
cph6_b ph6_b 0 200f
iph7_b ph7_b 0 dc 0
cph7_b ph7_b 0 200f
iph8_b ph8_b 0 dc 0
cph8_b ph8_b 0 200f
iph9_b ph9_b 0 dc 0
cph9_b ph9_b 0 200f
iph10_b ph10_b 0 dc 0
cph10_b ph10_b 0 200f
iph11_b ph11_b 0 dc 0
cph11_b ph11_b 0 200f
iph12_b ph12_b 0 dc 0
cph12_b ph12_b 0 200f
iph13_b ph13_b 0 dc 0
cph13_b ph13_b 0 200f
iph14_b ph14_b 0 dc {spot}
cph14_b ph14_b 0 200f
iph15_b ph15_b 0 dc 0
cph15_b ph15_b 0 200f
iph16_b ph16_b 0 dc 0
cph16_b ph16_b 0 200f

* WIRE LOADS OF CHANNEL B
* The generated file names channel A's instance only, so its loads are copied here under
* channel B's names. Copy them again whenever that file is regenerated.
cw_nbias_b xdut_b.nbias 0 12.07f
cw_ncas_b xdut_b.ncas 0 4.52f
cw_ndiode_b xdut_b.ndiode 0 15.52f
cw_pbuf_b xdut_b.pbuf 0 3.36f
cw_tail1_b xdut_b.tail1 0 0.84f
cw_tail2_b xdut_b.tail2 0 0.57f
cw_tail3_b xdut_b.tail3 0 0.57f
cw_tail4_b xdut_b.tail4 0 0.57f
cw_tail5_b xdut_b.tail5 0 0.57f
cw_tail6_b xdut_b.tail6 0 0.57f
cw_tail7_b xdut_b.tail7 0 0.57f
cw_tail8_b xdut_b.tail8 0 0.57f
cw_tail9_b xdut_b.tail9 0 0.57f
cw_tail10_b xdut_b.tail10 0 0.57f
cw_tail11_b xdut_b.tail11 0 0.57f
cw_tail12_b xdut_b.tail12 0 0.57f
cw_tail13_b xdut_b.tail13 0 0.57f
cw_tail14_b xdut_b.tail14 0 0.57f
cw_tail15_b xdut_b.tail15 0 0.57f
cw_tail16_b xdut_b.tail16 0 0.57f
cw_vref_b xdut_b.vref 0 3.94f
cw_vc_b vc_b 0 23.66f

.control
set num_threads=1
set wr_vecnames
save v(line) v(vc) v(vc_b) v(oe_a)

* The post script takes the switch times from each run's switch_trace line, which is
* echoed only once the traces are complete. Each reading is judged 2 us after its switch.
set lead = 5e-6
set wait = 2e-6
alterparam lead=$lead

* 10 NA
set hold = 20e-6
alterparam spot=10n
alterparam hold=$hold
reset
let stop = $lead + 2*$hold + 5e-6
tran 10n $&stop 0 50n
let to_a = $lead + $hold
let to_b = $lead + 2*$hold
wrdata readout_switch_10n.txt v(line) v(vc) v(vc_b)
wrdata readout_switch_trace.txt v(line) v(oe_a)
echo "switch_trace readout_switch_10n.txt spot=10n first=$lead to_a=$&to_a to_b=$&to_b wait=$wait"

* 1 NA
* vC's loop is ten times slower than at 10 nA, so each channel holds the line for 40 us
* before its reading is taken.
set hold = 40e-6
alterparam spot=1n
alterparam hold=$hold
reset
let stop = $lead + 2*$hold + 5e-6
tran 10n $&stop 0 50n
let to_a = $lead + $hold
let to_b = $lead + 2*$hold
wrdata readout_switch_1n.txt v(line) v(vc) v(vc_b)
echo "switch_trace readout_switch_1n.txt spot=1n first=$lead to_a=$&to_a to_b=$&to_b wait=$wait"
.endc
.end
