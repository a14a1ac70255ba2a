* Centroid channel under uniform light with a static trim code, read at vc and at out
* python3 -m icentra.trim_bench rewrites the three includes and the first .param line before
* each run, because the deck runs in its own folder. spot = 1 darkens every pixel but 8 and 9.
.include header.spice
.include netlist.spice
.include cells/centroid.spice
.include benches/centroid_wires.spice

.option reltol=1e-5
.param iph=10n code=16 spot=0 vb_first_v=0.250 vb_last_v=0.475

* TRIM BITS
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias 0 ibias 1u
rbias ibias 0 100meg

* LADDER ENDS
vfirst first 0 {vb_first_v}
rfirst first vb_first 100
vlast last 0 {vb_last_v}
rlast last vb_last 100

* TRIM CODE
vtrim0 drive0 0 {vdd*bit0}
rtrim0 drive0 trim0 1k
vtrim1 drive1 0 {vdd*bit1}
rtrim1 drive1 trim1 1k
vtrim2 drive2 0 {vdd*bit2}
rtrim2 drive2 trim2 1k
vtrim3 drive3 0 {vdd*bit3}
rtrim3 drive3 trim3 1k
vtrim4 drive4 0 {vdd*bit4}
rtrim4 drive4 trim4 1k

* WINDOW OFF
vhigh high 0 {vdd}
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
iph1 ph1 0 {iph*(1-spot)}
cph1 ph1 0 200f
iph2 ph2 0 {iph*(1-spot)}
cph2 ph2 0 200f
iph3 ph3 0 {iph*(1-spot)}
cph3 ph3 0 200f
iph4 ph4 0 {iph*(1-spot)}
cph4 ph4 0 200f
iph5 ph5 0 {iph*(1-spot)}
cph5 ph5 0 200f
iph6 ph6 0 {iph*(1-spot)}
cph6 ph6 0 200f
iph7 ph7 0 {iph*(1-spot)}
cph7 ph7 0 200f
iph8 ph8 0 {iph}
cph8 ph8 0 200f
iph9 ph9 0 {iph}
cph9 ph9 0 200f
iph10 ph10 0 {iph*(1-spot)}
cph10 ph10 0 200f
iph11 ph11 0 {iph*(1-spot)}
cph11 ph11 0 200f
iph12 ph12 0 {iph*(1-spot)}
cph12 ph12 0 200f
iph13 ph13 0 {iph*(1-spot)}
cph13 ph13 0 200f
iph14 ph14 0 {iph*(1-spot)}
cph14 ph14 0 200f
iph15 ph15 0 {iph*(1-spot)}
cph15 ph15 0 200f
iph16 ph16 0 {iph*(1-spot)}
cph16 ph16 0 200f

* CHANNEL
xdut ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 vb_first vb_last vc out oe trim0 trim1 trim2 trim3 trim4 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 ibias vdd 0 centroid
roe oe high 1k
cout out 0 10p
cload vc 0 1p

.control
set num_threads=1
set numdgt=12
op
let vdiode = v(ibias)
print vc
print out
print vb_first
print vb_last
print vdiode
.endc

.end
