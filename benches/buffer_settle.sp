Icentra output buffer alone, line settling when the ADC's sampling capacitor returns from 0 V and from vdd
.param vin=0.25

* SUPPLY, BIAS AND INPUT
vdd vdd 0 {vdd}
ibuf pbuf 0 1u
vin in 0 {vin}
roe oe vdd 1k

* BUFFER
xdut in out oe pbuf vdd 0 buffer
cout out 0 10p

* ADC SAMPLING CAPACITOR
* Sampled from 10 us and from 20 us for 6 us each, precharged to 0 V before the first
* sample and to vdd before the second.
vsample sample 0 pwl(0 0 10u 0 10.001u 1 16u 1 16.001u 0 20u 0 20.001u 1 26u 1 26.001u 0)
vcharge charge 0 pwl(0 1 9.9u 1 9.901u 0 16.1u 0 16.101u 1 19.9u 1 19.901u 0)
vlevel level 0 pwl(0 0 16.1u 0 16.101u {vdd})
ssample out adc_in sample 0 adcswitch
radc adc_in adc 1k
scharge adc level charge 0 adcswitch
cadc adc 0 5p
.model adcswitch sw vt=0.5 vh=0 ron=1 roff=1e13

.control
set num_threads=1
save v(out) v(adc)

* The settled value is the line just before the connection, which is what the ADC must
* read. Settling ends at the last point of the 6 us sample that lies outside the band.
let band = 0.75e-3
set worst_us = 0
foreach level 0.25 0.475
  alterparam vin=$level
  reset
  tran 5n 26u 0 5n
  foreach start 10e-6 20e-6
    let connect = $start
    let finish = connect + 6e-6
    meas tran before find v(out) at=$&connect
    let outside = (time ge connect) * (time le finish) * (abs(v(out) - before) gt band)
    let settle = vecmax(outside * time) - connect
    if settle lt 0
      let settle = 0
    end
    let settle_us = settle*1e6
    echo "case vin=$level connect=$start before=$&before settle_us=$&settle_us"
    if settle_us gt $worst_us
      set worst_us = "$&settle_us"
    end
  end
end
echo "settle_us = $worst_us"
.endc
.end
