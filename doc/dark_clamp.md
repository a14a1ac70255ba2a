# Dark clamp in the photodiode mirror

In a dark pixel M5 is off and nothing sinks current from ph, so the node floats up to vdd.
The first light must then discharge the 210 fF of the pin from vdd down to its lit level before
M5 conducts, which is 0.35 V at ss_cold and 0.71 V at ff_hot, or up to 150 us at 1 nA. Until
then the pixel contributes nothing, and vc settles late and can move the wrong way. The dark
clamp keeps a dark ph a few tens of millivolts above its level at 1 nA instead.

The change is four devices in each TIA (`cells/tia.spice`, section DARK CLAMP). We took it,
because it shortens every large-signal figure and no row fails with it. The comparison below
was made before it was taken, on the cell with and without the clamp.

## Circuit

| Device | Drain, gate, source | W/L (um) | Purpose |
|---|---|---|---|
| M9 | lk, nbias, vss | 0.5/20 | leaker reference, about 35 nA from the tail bias |
| M10 | lk, lk, vdd | 0.42/1 | leaker mirror diode |
| M11 | gate, lk, vdd | 0.42/8 | leaker, 3.5 to 8 nA into the first-stage output |
| M12 | ph, ph, vref | 0.5/20 | clamp from ph to vref |

The leaker sets a threshold in the first stage. M4 carries M2's current less the leaker's, so
once M2 carries less than a few nA, M4, M5 and M6 are off and the copy into the pair's tail is
zero. A dark ph only has to rise to that level, and M12 holds it there. Lit, the loop still
forces M5 to carry exactly iph, so the leaker only moves the first stage's operating point
(M2 carries 8 iph plus the leaker) and never enters the copy.

The dark and lit levels of ph from a DC run of one TIA are:

| Corner | ph dark, without | ph dark, with | ph at 1 nA, with |
|---|---|---|---|
| tt | 1.800 V | 1.292 V | 1.261 V |
| ss_cold | 1.710 V | 1.351 V | 1.330 V |
| ff_hot | 1.890 V | 1.209 V | 1.165 V |

## Results

Every figure below is on the schematic (`--schematic`, the core from its schematic too), from
the same benches run once on the unchanged cell and once with the clamp.

| Figure | Limit | tt without | tt with | ss_cold without | ss_cold with | ff_hot without | ff_hot with |
|---|---|---|---|---|---|---|---|
| large_step.settle_10n_us | | 24.8 | 13.9 | 20.4 | 12.7 | 30.1 | 15.4 |
| large_step.excursion_10n_px | | 0.230 | 0.232 | 0.184 | 0.187 | 0.297 | 0.300 |
| large_step.settle_1n_us | | 164 | 57.3 | 129 | 55.9 | 249 | 102 |
| large_step.excursion_1n_px | | 0.089 | 0.086 | 0.066 | 0.057 | 0.134 | 0.135 |
| spot_hop.settle_us | | 33.0 | 7.2 | 27.5 | 7.1 | 39.4 | 14.7 |
| spot_hop.excursion_px | | 3.40 | 0.78 | 2.80 | 0.62 | 4.02 | 0.94 |
| tia_loop.pm_deg, worst of 1 to 100 nA | at least 45 | 79.5 | 78.9 | 78.8 | 75.3 | 80.5 | 80.8 |
| vc_loop.pm_deg, worst of 1 to 100 nA | at least 45 | 70.2 | 70.2 | 70.4 | 70.4 | 70.0 | 70.0 |
| dim_scan.worst_err_px | at most 0.5 | 0.217 | 0.225 | 0.175 | 0.198 | 0.267 | 0.286 |
| two_spot.worst_err_px | at most 0.5 | 0.126 | 0.127 | 0.143 | 0.143 | 0.076 | 0.076 |
| bandwidth.f3db_khz | at least 20 (stretch 50) | 72.7 | 72.8 | 73.1 | 73.5 | 69.9 | 69.9 |
| bandwidth.f3db_khz at 2.2 nA and 2.0 nA | at least 8.6 | 15.1 | 15.5 | 15.4 | 16.1 | 14.3 | 14.6 |
| supply.idd_ua | at most 80 (tt) | 37.95 | 38.53 | 38.57 | 39.12 | 37.40 | 38.01 |

The clamp nearly halves the settling of the 10 nA step and cuts the 1 nA step to between 35 % and 43 % of
its time. At 1 nA and at tt and ff_hot, the position now starts to move 13 to 16 us after the edge
instead of 118 to 158 us, and what remains is the channel's small-signal response at 1 nA and the return from its
overshoot. The spot hop gains most, because the pixel that goes dark no longer leaves the
channel with no lit pixel for tens of microseconds. Its wrong-way swing falls from 2.8 to 4.0 px
to 0.6 to 0.9 px. The excursion of the large step is the loop's own overshoot past the final
position and does not change.

## Cost

No row fails, and the margins move little:

- The worst TIA phase margin falls from 78.8 to 75.3 degrees, now at ss_cold and 1 nA, where
  the leaker (8 nA) about doubles M2's current and so the first stage's gain.
- A dark pixel now copies about 0.6 to 0.8 pA more into its pair's tail, and fifteen of them pull
  a 1 nA spot towards the centre, so dim_scan loses 0.008 to 0.022 px (0.286 px at ff_hot
  against 0.5).
- The supply current rises by 0.6 uA, the leaker's reference and mirror in sixteen TIAs.
- Each TIA gains four devices, two of them 0.5/20.

Note that the extra dark current is set in simulation by ngspice's gmin (1e-12 S) across M12's
drain junction, which sinks about 1.3 pA from ph and holds it just below the leaker's threshold.
A junction of this size leaks in the femtoampere range at 27 C (a hand estimate, not
simulated), so on silicon the dark level would sit a little higher and the extra current would
be smaller.

## What did not work

- **Clamp alone.** M12 without the leaker (0.42/1 down to a quarter of 0.42/20) does hold ph,
  but M5 stays in the loop, so the dark pixel copies exactly the current that would put a lit ph
  at the clamped level, ten times more for every 90 mV that the clamp takes off. At ff_hot the
  weakest clamp gave 1.37 V with 9.5 pA a pixel, which would move a 1 nA spot at pixel 1 by
  about 1 px. Two or three 0.42/1 devices in series still left 3.8 to 5.4 pA a pixel.
- **Clamp gate on the first-stage output.** An NMOS from ph to vref driven by M4's gate turns on
  only in the dark, but its strength follows vdd less vref, and at ff_hot it held ph with 45 pA a
  pixel.
- **W/L 0.42/20.** The kit's nfet_01v8 at exactly W 0.42 and L 20 fails to converge at ss_cold
  (a lone device biased from two sources fails its operating point). In the channel it gave a
  false state at ss_cold with 75 nA through the probed pixel's clamp, vref pulled up by 0.15 V
  and 5.8 uA more supply current. Both NMOS devices are 0.5/20 for that reason.

## Not run in the comparison

The comparison covers only the rows above, on the schematic. The scan, straddle, trim,
held-code and vc_load rows and the extracted core were first run with the clamp in the whole
`signoff run` that followed, whose figures are in the README.

## Runs

Each bench was run once on the cell without the clamp and once with it, on a configuration
that included the channel's own and added the large_step and spot_hop benches:

```
signoff sim CONFIG BENCH --schematic --corner tt,ss_cold,ff_hot -j 2
```

with BENCH each of tia_loop, vc_loop, dim_scan, two_spot, bandwidth, supply, large_step and
spot_hop. The DC levels of ph come from a DC run of one TIA with its bias at each corner.
