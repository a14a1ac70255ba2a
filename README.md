# Icentra

Icentra is a trimmed one-axis focal-plane centroid channel in SKY130. It takes sixteen
photodiode currents and gives one centroid voltage, vC, for the tracking sensor beside whose
pixel array it sits. Each photocurrent enters an active-input current mirror, whose PMOS copy
feeds the tail of a PMOS pair linearized with symmetric diffusers. One gate of each pair sits on
a tap of a res_high_po ladder and the other on vC, and an NMOS mirror sums the branch currents
and closes the loop on vC. A 5-bit current DAC at vC, whose unit is a copy of the summed tail
current, trims the offset on the production tester.

```
 ph1..ph16 ──► tia[i] ──(4·iph)──► pair[i] ◄── ladder tap[i] ◄── vb_first … vb_last
                 ▲                   │  ▲
   ibias ─► bias ┘ vref, nbias, ncas │  └────────────── vc ──► output (1 pF)
                                     ▼                   ▲
                                 summer (NMOS) ──────────┤
                                     │ gate              │
                                     └──► trim_dac ◄─ trim[4:0]
```

## Results

All figures are from the clean-clone CI run of this landing (`bash .ci/run` with an empty HOME,
Mon Dec 21 2026, exit 0), which runs `signoff run` on every configuration in `signoff/`, at the
corners tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, 0 C) and ff_hot (ff, 1.89 V, 70 C). Every block
(bias, the sixteen TIAs, the core and the DAC) is simulated from its drawn layout, extracted by
Magic with capacitance, and the top level's own wire loads come from the extraction of the whole
drawn channel. Trim rows use 20 fixed-seed mismatch samples. All six configurations end SIGNOFF
PASS. The run took 18 min 51 s on 8 cores (`make test` 1,128 s), of which the channel's rows took
684 s and its two planted circuit faults 250 s. The table is signoff's own `spec/table.md` of
`signoff/icentra.toml` from that run. `doc/datasheet.md` and `doc/records` were written in the
same clean clone from that run's folder (`make records`, then `make datasheet`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| TIA loop phase margin, photocurrent 1 nA to 100 nA | at least 45 | 81.335 | deg | ss_cold iph=1n | 81.335 | 86.706 | met |
| Centroid loop phase margin at vC, uniform light 1 nA to 100 nA a pixel | at least 45 | 73.043 | deg | ff_hot iph=100n | 73.043 | 88.012 | met |
| One spot at 10 nA stepped across all sixteen pixels, worst deviation from the best-fit line, typical | at most 0.3 | 0.00893 | px | tt | 0.00893 | 0.00893 | met |
| One spot at 10 nA stepped across all sixteen pixels, worst deviation from the best-fit line | at most 0.3 | 0.011265 | px | ff_hot | 0.00744 | 0.011265 | met |
| Spot straddling two adjacent pixels at 10 nA each, worst deviation from the best-fit line, extracted core | at most 0.3 | 0.0068 | px | ff_hot | 0.004628 | 0.0068 | met |
| 70 nA on pixel 4, 10 to 90 nA on pixel 12, worst distance from the intensity-weighted mean | at most 0.5 | 0.14927 | px | ss_cold | 0.081022 | 0.14927 | met |
| Offset after trim under uniform 10 nA light | at least -0.06, at most 0.06 | -0.022719 | px | tt sample 9 | -0.022719 | 0.021732 | met |
| Offset with the trim code held, uniform 1, 10 and 100 nA light | at least -0.3, at most 0.3 | -0.14036 | px | ff_hot sample 20 | -0.14036 | 0.096061 | met |
| Untrimmed offset under uniform 10 nA light, mean plus and minus three sigma | at least -0.5, at most 0.5 | 0.33054 | px | tt, 3sigma of 20 samples | -0.1546 | 0.33054 | met (stretch) |
| -3 dB bandwidth, pixels 5 and 12 at 11.6 nA with 3.1 nA in antiphase | at least 20 | 54.079 | kHz | ff_hot | 54.079 | 55.535 | met |
| -3 dB bandwidth, stretch | at least 50 | 54.079 | kHz | ff_hot | 54.079 | 55.535 | met (stretch) |
| Supply current with every pixel at 10 nA, photocurrent and ladder current excluded | at most 80 | 38.526 | uA | tt | 38.526 | 38.526 | met |
| Largest gap between the model's and the transistors' two-spot error curves | at most 0.1 | 0.009733 | px | ss_cold | 0.0052 | 0.009733 | met |
| Settling to 0.1 px after pixel 12 steps from dark to 10 nA beside a steady 10 nA spot on pixel 4, recorded without a bound | no limit | 17.198 | us | tt | 15.451 | 19.434 | measured (stretch) |
| Largest excursion in the same 10 nA step, recorded without a bound | no limit | 0.17716 | px | tt | 0.13271 | 0.24737 | measured (stretch) |
| Settling to 0.1 px after pixel 12 steps from dark to 1 nA beside a steady 1 nA spot on pixel 4, recorded without a bound | no limit | 79.664 | us | tt | 77.401 | 137.07 | measured (stretch) |
| Largest excursion in the same 1 nA step, recorded without a bound | no limit | 0.074339 | px | tt | 0.046847 | 0.12394 | measured (stretch) |
| Settling to 0.1 px after a 10 nA spot moves from pixel 8 to pixel 9 with a 1 us edge, recorded without a bound | no limit | 9.8118 | us | tt | 9.7767 | 20.217 | measured (stretch) |
| Largest excursion in the same spot hop, recorded without a bound | no limit | 0.73158 | px | tt | 0.56801 | 0.92416 | measured (stretch) |
| One 1 nA spot stepped across all sixteen pixels, worst distance from the lit pixel, no fit, untrimmed | at most 0.5 | 0.27113 | px | ff_hot | 0.18987 | 0.27113 | met |
| Shift of vC under one 1 nA spot when vc sinks the largest allowed DC load of 10 pA | at most 0.05 | 0.015647 | px | ff_hot | 0.014599 | 0.015647 | met |
| -3 dB bandwidth, pixels 5 and 12 at 2.2 nA with 2.0 nA in antiphase | at least 8.6 | 11.252 | kHz | ff_hot iac=2.0n idc=2.2n | 11.252 | 12.109 | met |
| 70 nA on pixel 2, 10 to 90 nA on pixel 15, worst distance from the intensity-weighted mean | at most 0.5 | 0.37209 | px | ff_hot | 0.30002 | 0.37209 | met (stretch) |
| Offset of a spot on pixels 8 and 9 at 10 nA each with the trim code held, mean plus and minus three sigma | at least -0.3, at most 0.3 | -0.33454 | px | ff_hot, 3sigma of 20 samples | -0.33454 | 0.19465 | missed (stretch) |
| Copy ratio fitted from the TIA cell at 10 nA, within 5 % of the drawn 4 | at least 3.8, at most 4.2 | 4.0057 |  | ss_cold | 4.002 | 4.0057 | met |
| Summer ratio fitted through the core's ports at 40 nA, mid-ladder, within 5 % of the drawn 1 | at least 0.95, at most 1.05 | 0.98702 |  | ss_cold | 0.98702 | 0.99948 | met |
| Model's worst two-spot error, separations 1 to 8 px, ratios 1/9 to 9, brighter spot at 90 nA | at most 0.5 | 0.2256 | px | ss_cold | 0.18867 | 0.2256 | met |

The whole drawn channel, from `signoff run signoff/channel.toml` in the same run:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS, Magic extraction and netgen, against every cell file | match |
| LEF abstract written by Magic | signoff's lef check passed (size, every pin on its own net's metal, all metal under a pin or an obstruction) |
| One 10 nA spot across the sixteen pixels on the whole extraction (`channel_function`) | 0.011285 px worst at ff_hot (limit 0.3) |
| Macro | 733 um by 67 um in the LEF, 49,099 um2 of drawn area |
| Extracted wiring capacitance | 2,974 fF |

The channel draws 38.5 uA from vdd at tt with every pixel at 10 nA, photocurrent and
ladder current excluded, of which 0.6 uA is the dark clamps' leakers. The 1 uA bias current
comes from the bench and is not counted.

The bandwidth stretch of 50 kHz is met at every corner (54.1 kHz at ff_hot), but the aim of
60 kHz at ff_hot is missed. Drawing the core had cost 10 kHz, and the DAC's wiring on ndiode costs
4 kHz more, because the summer's diode pole sits near the vC pole at ff_hot
(`doc/failures/bandwidth-aim-with-every-block-drawn.md`). Under the reference paper's low-light
case of 2.2 nA it is 11.3 kHz at ff_hot, against the paper's measured 8.6 kHz. The model follows
the transistors' two-spot error curve within 0.0097 px at every corner, against the
specification's 0.1 px.

Two stretch rows state the channel's weaknesses plainly. Two spots far apart (70 nA on pixel 2,
10 to 90 nA on pixel 15) read within 0.37 px of their weighted mean, under 0.5 px. A spot on
pixels 8 and 9 read at the held code is off by up to 0.335 px at three sigma at ff_hot, which
misses the row's 0.3 px, because the uniform trim nulls the mean offset of all sixteen pairs
while a spot sees only the pairs under it. That row stands in `signoff/pending`.

Every planted fault is caught in the same run:

| Fault | Configuration | Caught by |
|---|---|---|
| TIA load drawn W/L 1/8 (layout and schematic) | `signoff/icentra.toml` | `tia_phase_margin`, 2.8 deg at ss_cold and 1 nA |
| M6 drawn as three units (layout and schematic) | `signoff/icentra.toml` | `model_copy_ratio`, 3.002 at ff_hot |
| two M6 drains on vdd in the TIA's layout | `signoff/tia.toml` | LVS, six pfets against five |
| one bit-3 unit of the DAC drawn on bit 4 | `signoff/trim_dac.toml` | LVS, bit 3 and bit 4 one unit off |
| tail reference drawn at the TIA tail's size | `signoff/bias.toml` | `tail_current`, 0.98 uA at ss_cold |
| one summer output finger on ndiode | `signoff/core.toml` | LVS |

The scan's best-fit slope is 0.986 at every corner (read position 1.10 px at pixel 1 and
15.89 px at pixel 16 at tt, scan bench of the same run). Most of this gain error comes from the
summer's ratio, which follows vC through its output device's drain voltage (fitted 0.975 at
0.25 V and 0.994 at 0.475 V at tt, a scratch look at the model bench's summer sweep). The
linearity rows judge the deviation from the best-fit line, and no row holds the gain.

As a cross-check of `tia_loop`, the closed-loop step of one TIA from 90 nA to 100 nA at tt with
m = 4 (`make tia_step`, signoff sim on the schematic, run before the dark clamp was added) has no
overshoot and settles to 1 % in 678 ns, which bounds the equivalent phase margin at 76 degrees
or more, against the 79.5 to 83 degrees that `tia_loop` read at tt then.

## Ports

| Port | Direction | Description |
|---|---|---|
| ph1 … ph16 | input | photodiode cathodes; each photodiode sinks 1 nA to 100 nA from its pin, an unlit pixel none |
| vb_first, vb_last | input | ladder ends, 0.250 V at pixel 1 and 0.475 V at pixel 16 |
| vc | output | centroid voltage, 1 + 15·(vC − vb_first)/(vb_last − vb_first) pixels; capacitive load only (1 pF nominal), at most 10 pA of DC load |
| trim0 … trim4 | input | static trim code, offset binary, code 16 gives no correction; a higher code lowers vC by about 0.05 px a step |
| ibias | input | 1 uA into the pin |
| vdd, vss | supply | 1.71 V to 1.89 V |

vc has an output resistance of tens of megohms under a dim spot (23.5 Mohm under one 1 nA spot
at ff_hot, vc_load bench of the run above), so a tester or an ADC must read it through a buffer whose input
draws at most 10 pA. That load moves a 1 nA spot by at most 0.05 px (`vc_load_shift`).

## Operation

The photodiode node is held near vref by a first stage whose diode load tracks
M5, so its gain stays below 2 and its output pole follows the photocurrent. M6, four separate
copies of M5, puts four times the photocurrent into the pair's tail, which sets the vC pole's gm
against the 1 pF load. The pair's diffusers have 1.5 times the input's strength, chosen by
`tools/diffuser_sweep.py` at that tail current for the smallest worst two-spot error over the
corners (`doc/plots/pair_transfer.png`). The summer's diode is W/L 3, so it stays saturated for one
1 nA spot at ff_hot. Sixteen unit slices sit on the diode side and the DAC's slices on the vC
side, so code 16 matches the diode side in geometry at every corner. Their drains sit at
different voltages, which leaves code 16 short by 0.06 to 0.17 LSB (`dac_steps`).

The trim is searched on the typical models at 27 C and 1.8 V under uniform 10 nA light, by
successive approximation from the MSB followed by the neighbouring codes
(`icentra/trim.py`). The held-code rows hold that code on the same mismatch sample at each
corner under uniform 1, 10 and 100 nA.

## Large-signal response

Without light M5 is off and nothing holds the photodiode node, which would float up to vdd and
take 15 us at 10 nA and 150 us at 1 nA to come back. Each TIA therefore has a dark clamp: a
leaker of a few nA into the first-stage output turns M4, M5 and M6 off once M2 carries less than
that, and a weak diode from ph to vref holds the dark node there, 20 to 45 mV above its level at
1 nA. Lit, the loop still forces M5 to carry exactly the photocurrent, so the leaker never
enters the copy. `doc/dark_clamp.md` has the comparison with and without it, and the variants
that failed.

| Figure, from the run above | tt | ss_cold | ff_hot |
|---|---|---|---|
| Dark to 10 nA beside a steady 10 nA spot, settling to 0.1 px | 14.8 us | 12.9 us | 16.9 us |
| the same, largest excursion | 0.148 px | 0.108 px | 0.211 px |
| Dark to 1 nA beside a steady 1 nA spot, settling to 0.1 px | 72.9 us | 72.1 us | 74.5 us |
| the same, largest excursion | 0.042 px | 0.022 px | 0.081 px |
| 10 nA spot from pixel 8 to pixel 9 in 1 us, settling to 0.1 px | 8.5 us | 8.9 us | 15.6 us |
| the same, largest excursion (against the motion) | 0.681 px | 0.541 px | 0.832 px |

Without the clamp the same benches read 25.8, 180 and 35.7 us at tt and a 3.1 px excursion
in the hop (first run of the benches, before the clamp). The excursion of the steps is the
loop's own overshoot and did not change.

## Model

`model/icentra.va` is a Verilog-A model of the whole channel that OpenVAF compiles. Each pixel's
current passes a TIA pole that follows the current and is copied with the fitted ratio. Each
pair's split is tanh of a fifth-order polynomial in vC minus its tap, whose coefficients are
polynomials in the log of the tail current plus a term in the tap. The summer adds a fitted
ratio and offset, the DAC adds (code - 16) units of the summer's current, and vC integrates
the net current on its fitted capacitance, so the bandwidth follows the lit pairs' gm.

The model bench (`icentra/model_bench.py`, the `model` command bench of
`signoff/icentra.toml`) fits the parameters at each corner from the netlist that signoff gives
it:

- the pairs through the core's ports, one tail at a time at 4, 13, 40, 120 and 360 nA, ndiode
  held at the summer's level for half that current, vcd joined to vc, vc swept 8 px either
  side of the tap;
- the summer's ratio from the same ports with every tail dark, against vC and the diode
  current, and its diode pole with ndiode driven by a current;
- the capacitance at vc with one pair lit, the ladder's resistance, the DAC unit from the DAC
  cell, and the copy ratio and pole from one TIA with its bias.

It then runs the two-spot bench on the compiled model and on the transistors and prints the
largest gap between the two error curves (`model_agreement`). Project rows hold the model's
own figures, so that a slip in a fitted block fails a row even where the refitted model
follows it: the fitted copy ratio within 5 % of 4, the summer ratio within 5 % of 1, and the
model's worst two-spot error over separations up to 8 px and ratios from 1/9 to 9 at most
0.5 px. `make records` runs the longer records on the model (`doc/records/`), with transistor
points beside them. Beyond 8 px of separation the pairs work outside the fitted sweep and the
model overstates the two-spot error by up to 0.107 px at 15 px, and its bandwidth reads 5 to
9 % above the transistors from 1 to 100 nA (`doc/records`, made by `make records` from the
model bench of the CI run above, with transistor points at tt on the drawn blocks).

## Layout

Every block is drawn by its own gdstk script in `layout/`, and the scripts share one MOS
drawing function (`layout/mos.py`). `layout/centroid.py` places the drawn blocks into one macro
of 733 um by 67 um (`doc/plots/channel_layout.png`, made by `make layout_plot`), and Magic
writes its LEF abstract (`build/layout/centroid.lef`). Every pin is labelled on metal at the
macro's edge: ph1 to ph16 on metal3 at the top, trim0 to trim4, vb_first, vb_last and ibias on
metal3 at the bottom, and vc, vdd and vss on metal2 at the left.

- The core is one row. The pairs sit in pixel order at a pitch of 33.16 um, each in its own
  n-well tied to its tail. Each input is two 10 um fingers in an ABBA pattern, flanked by the
  diffusers, with a dummy finger shorted to the tail at each end of the pair.
- The fifteen ladder bars (1.41 um by 28 um) lie end to end under the pair row, with a dummy bar
  tied to vss at each end. Each junction then sits under its pair and reaches the tap gate by
  one straight metal1 wire. We chose this over bars side by side, which the plan named, to
  avoid sixteen tap wires along the row. A linear gradient of sheet resistance bows the taps
  by one eighth of the end-to-end change, about 0.02 px for 1 % across the 560 um (a hand
  estimate, not simulated).
- The summer sits at the right end of the row as D A B B A D, each device two 8.625 um fingers.
- The sixteen TIAs abut in a row above the pairs at the same pitch, so their vdd, vss, vref,
  nbias and ncas rails join along the row, and each tail drops straight down on metal3 onto its
  pair's tail track. In a TIA, M5 and the four M6 units stand in one row as dummy, 6a, 6b, M5,
  6c, 6d, dummy, with M5 on its own diffusion at the M6 centroid. M1 and M2 are interdigitated
  and M4 is four 2 um fingers.
- The bias sits at the end of the TIA row with its vref, ncas and nbias tracks in line with the
  rails. Each diode stands beside its copies, and the vref stack is drawn common-centroid.
- The DAC sits right of the summer on the core's ndiode and vc buses. Its 47 units and their
  dummy ring form a 9 by 9 array, every bit and the sixteen diode-side units placed
  symmetrically about the centre unit, with the five switches below.

Each drawn block has a configuration of its own with DRC, LVS and one row of its function. The
figures are from the clean-clone CI run above, and every configuration ends SIGNOFF PASS.

| Block | Configuration | Row | Worst | Area |
|---|---|---|---|---|
| TIA | `signoff/tia.toml` | loop phase margin, 1 to 100 nA (the specification's limit, 45 deg) | 81.3 deg at ss_cold, 1 nA | 902 um2 |
| bias | `signoff/bias.toml` | tail current given to a TIA, 1.6 to 2.6 uA | 2.11 to 2.19 uA | 762 um2 |
| DAC | `signoff/trim_dac.toml` | every code step within 0.5 LSB of one diode-side unit | 0.011 LSB at ss_cold | 6,041 um2 |
| core | `signoff/core.toml` | straddle on the core alone (the specification's limit, 0.3 px) | 0.0062 px at ff_hot | 14,349 um2 |
| channel | `signoff/channel.toml` | one 10 nA spot across the sixteen pixels on the whole extraction (0.3 px) | 0.0113 px at ff_hot | 49,099 um2 |

The top level's own wiring loads the models configuration's decks through
`benches/centroid_wires.spice`, which `make wires` writes from the extraction of the drawn
channel less each block's own extraction. It adds 4.5 fF to ndiode, 13 fF to vc and under
1 fF to each tail and bias line. The committed file comes from `make wires` in the working tree
before the CI run above, and the extractions of that run give the same values.

## Use

| Command | What it does |
|---|---|
| `make typical` | the whole channel at tt, vC as one 10 nA spot steps across the sixteen pixels, and the worst deviation |
| `make trim SEED=7` | trim search on mismatch sample 7 at typical; code and residual in `build/trim/seed7/trim.txt` |
| `make bench BENCH=two_spot CORNER=ss_cold` | one bench at one corner |
| `make test` | the test command: pytest, then `signoff run` on each configuration in `signoff/`, then the open items |
| `make layout` | draws every block and the channel into `build/layout/`, writes the LEF, and runs DRC, extraction and LVS of each through signoff |
| `make layout_plot` | the picture of the drawn channel, `doc/plots/channel_layout.png` |
| `make wires` | the top-level wire loads of `benches/centroid_wires.spice`, from the extractions |
| `make crossings` | the shortest benches at the crossings of the specification's ranges, outside CI (`doc/crossings.md`) |
| `make tia_step` | closed-loop step of one TIA at 100 nA, the cross-check of `tia_loop` |
| `make model` | compiles the Verilog-A model with OpenVAF, then fits it and sets it against the transistors at every corner |
| `make records` | the model's records (two spots at every separation and ratio, every trim code, bandwidth against light) into `doc/records/` |
| `make datasheet` | `doc/datasheet.md` and its plots from the whole run in `build/signoff/icentra` and the records |
| `make gmid`, `make diffuser` | the gm/ID tables and the diffuser sweep |

The project needs ngspice, OpenVAF, Magic, netgen, KLayout, Python 3.11 with pytest, gdstk,
NumPy and matplotlib, the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool, which runs every bench at every corner and holds each
figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`,
which `make test` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, sizes with their reasons |
| `benches/` | ngspice decks, one a row, and the trim search's deck |
| `icentra/` | error extraction, trim search, post scripts, the trim and model command benches and the model's fits |
| `model/` | the Verilog-A model of the channel |
| `layout/` | the gdstk scripts of every block and of the channel, the shared MOS drawing function, the LEF script |
| `signoff/` | the models configuration of the channel, a configuration of each drawn block and of the whole drawn channel, exact copies of the locked limits, the pending list |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `tools/` | gm/ID sweep, diffuser sweep, layout picture, top-level wire loads, the model's records, the datasheet generator |
| `doc/` | datasheet, design review, crossing record, dark clamp note, failure notes, the model's records, plots |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
