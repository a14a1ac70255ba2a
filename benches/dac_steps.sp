Icentra trim DAC alone, all 32 codes stepped, ndiode fed as by the summer under uniform 10 nA light
.include cells/trim_dac.spice

* SUPPLY
vdd vdd 0 {vdd}

* NDIODE FEED
* Sixteen tails at 40 nA, half of which reaches the diode side, come through a PMOS copy, so
* the node sees a real source impedance.
iref gref 0 320n
xfeedref gref gref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfeed feed gref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
vfeed feed ndiode 0

* SUMMER DIODE
* One kit device of the summer's diode size shares ndiode with the sixteen diode-side units.
vfix ndiode fixd 0
xfix fixd ndiode 0 0 sky130_fd_pr__nfet_01v8 w=17.25 l=5.75 ad=5.0 as=5.0 pd=35.08 ps=35.08

* VC HELD NEAR MID-LADDER
vvc vc 0 0.36

* TRIM PINS
vt0 h0 0 0
rt0 h0 trim0 1k
vt1 h1 0 0
rt1 h1 trim1 1k
vt2 h2 0 0
rt2 h2 trim2 1k
vt3 h3 0 0
rt3 h3 trim3 1k
vt4 h4 0 0
rt4 h4 trim4 1k

xdut ndiode vc trim0 trim1 trim2 trim3 trim4 0 trim_dac

.control
set num_threads=1
save vdd vvc#branch vfeed#branch vfix#branch
op

* CODE STEPS
* Each code's operating point is its own plot, so the running worst step is carried from
* the previous code's plot by name.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level0 = v(vdd)*($code - 2*floor($code/2))
  let level1 = v(vdd)*(floor($code/2) - 2*floor($code/4))
  let level2 = v(vdd)*(floor($code/4) - 2*floor($code/8))
  let level3 = v(vdd)*(floor($code/8) - 2*floor($code/16))
  let level4 = v(vdd)*floor($code/16)
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  alter vt4 dc = $&level4
  op
  let idac = -vvc#branch
  let lsb = (vfeed#branch - vfix#branch)/16
  if $code = 0
    let worst = 0
  else
    let err = abs(idac - {$previous}.idac - lsb)/lsb
    let worst = {$previous}.worst
    if err > worst
      let worst = err
    end
  end
  if $code = 16
    let mid = (idac - 16*lsb)/lsb
    set middle = $curplot
  end
  set previous = $curplot
end

* FIGURES
let worst_step_lsb = worst
let lsb_na = lsb*1e9
let mid_error_lsb = {$middle}.mid
let full_scale_na = idac*1e9
echo "worst_step_lsb = $&worst_step_lsb"
echo "lsb_na = $&lsb_na"
echo "mid_error_lsb = $&mid_error_lsb"
echo "full_scale_na = $&full_scale_na"
.endc
.end
