TIA closed-loop step at 100 nA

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
iph ph 0 pwl(0 90n 2u 90n 2.01u 100n)
cpd ph 0 200f

.options reltol=1e-5
.control
set num_threads=1
save vtail#branch
tran 1n 12u 0 2n
let itail = i(vtail)
meas tran before avg itail from=1u to=2u
meas tran after avg itail from=11u to=12u
meas tran peak max itail from=2u to=12u
let step = after-before
let overshoot = 100*(peak-after)/step
echo "overshoot_pct = $&overshoot"

* 1 % band of the step
let error = 100*abs(itail-after)/abs(step)
meas tran settled when error=1 cross=last
let settle = (settled-2u)*1e9
echo "settle_ns = $&settle"

* second-order loop with the same overshoot; without overshoot the loop is at
* least critically damped, and only that bound is given
if overshoot > 0.01
  let lnos = ln(overshoot/100)
  let zeta = -lnos/sqrt(pi^2+lnos^2)
  let pmeq = 180/pi*atan(2*zeta/sqrt(sqrt(1+4*zeta^4)-2*zeta^2))
  echo "pm_equiv_deg = $&pmeq"
else
  echo "pm_equiv_min_deg = 76.3"
end
.endc

.end
