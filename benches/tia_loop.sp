TIA loop gain at the photodiode node

.param iph=10n

vdd vdd 0 {vdd}
ib 0 ibias dc 1u
rib ibias 0 100meg
xbias ibias vref nbias ncas pbuf vdd 0 bias
rpbuf vdd pbuf 100k
xtia ph tail en vref nbias ncas vdd 0 tia
ven high 0 {vdd}
ren en high 1k

* the pair's tail node, mid-range
vtail tail 0 1.4

* PHOTODIODE
iph ph 0 {iph}
cpd ph 0 200f

* TEST CURRENTS
* The loop closes inside the cell (M1's gate and M5's drain share ph), so an injection
* in series with the pin never breaks it. The loop gain is taken from the two-node
* impedance matrix of ph and the first-stage output (xtia.gate) instead, with one
* current injection at each node: T = -Z12 Z21 / (Z11 Z22), which is exact for any
* impedance ratio.
iinj1 0 ph dc 0 ac 0
iinj2 0 xtia.gate dc 0 ac 0

.control
set num_threads=1
save ph xtia.gate
op
let vph = v(ph)
echo "vph_v = $&vph"

alter @iinj1[acmag]=1
ac dec 40 0.1 1g
set first = $curplot
alter @iinj1[acmag]=0
alter @iinj2[acmag]=1
ac dec 40 0.1 1g

let z11 = {$first}.v(ph)
let z21 = {$first}.v(xtia.gate)
let z12 = v(ph)
let z22 = v(xtia.gate)
let loop = -(z12*z21)/(z11*z22)
let loop_db = db(loop)
let margin = 180+180/pi*cph(loop)
let gain0 = loop_db[0]
echo "dc_gain_db = $&gain0"

* a loop that never crosses 0 dB fails both and prints no margin
meas ac crossing when loop_db=0 fall=1
meas ac phase_margin find margin at=crossing
if crossing > 0
  echo "ugf_hz = $&crossing"
  echo "pm_deg = $&phase_margin"
end
.endc

.end
