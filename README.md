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

All figures are from the clean-clone CI run of this landing (`bash .ci/run`, which runs
`signoff run signoff/core.toml` and `signoff run signoff/icentra.toml`), at the corners tt
(1.8 V, 27 C), ss_cold (ss, 1.71 V, 0 C) and ff_hot (ff, 1.89 V, 70 C). The core (sixteen pairs,
the ladder and the summer) is simulated from its drawn layout, extracted by Magic with
capacitance. The bias, the sixteen TIAs and the DAC are still transistor schematics with
estimated wire loads, which is why signoff words every status "on the schematic". Trim rows use
20 fixed-seed mismatch samples. The table is signoff's own `spec/table.md` from that run, and
both configurations end SIGNOFF PASS. The run took 14 min 12 s on 8 cores, of which the
channel's rows took 586 s and its two planted circuit faults 208 s. `doc/datasheet.md` was
written from a whole run in the working tree before it, whose table is the same line for line.
A last fresh clone with nothing beside it (so signoff's lock check was not applicable) gave the
same table in 18 min 32 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| TIA loop phase margin, photocurrent 1 nA to 100 nA | at least 45 | 75.28 | deg | ss_cold iph=1n | 75.28 | 82.378 | met on the schematic |
| Centroid loop phase margin at vC, uniform light 1 nA to 100 nA a pixel | at least 45 | 72.856 | deg | ff_hot iph=100n | 72.856 | 88.771 | met on the schematic |
| One spot at 10 nA stepped across all sixteen pixels, worst deviation from the best-fit line, typical | at most 0.3 | 0.007463 | px | tt | 0.007463 | 0.007463 | met on the schematic |
| One spot at 10 nA stepped across all sixteen pixels, worst deviation from the best-fit line | at most 0.3 | 0.008687 | px | ff_hot | 0.006914 | 0.008687 | met on the schematic |
| Spot straddling two adjacent pixels at 10 nA each, worst deviation from the best-fit line, extracted core | at most 0.3 | 0.005332 | px | ff_hot | 0.004367 | 0.005332 | met on the schematic |
| 70 nA on pixel 4, 10 to 90 nA on pixel 12, worst distance from the intensity-weighted mean | at most 0.5 | 0.149 | px | ss_cold | 0.081022 | 0.149 | met on the schematic |
| Offset after trim under uniform 10 nA light | at least -0.06, at most 0.06 | 0.024183 | px | tt sample 8 | -0.022566 | 0.024183 | met on the schematic |
| Offset with the trim code held, uniform 1, 10 and 100 nA light | at least -0.3, at most 0.3 | -0.15427 | px | ff_hot sample 13 | -0.15427 | 0.088636 | met on the schematic |
| Untrimmed offset under uniform 10 nA light, mean plus and minus three sigma | at least -0.5, at most 0.5 | 0.2976 | px | tt, 3sigma of 20 samples | -0.099931 | 0.2976 | met on the schematic (stretch) |
| -3 dB bandwidth, pixels 5 and 12 at 11.6 nA with 3.1 nA in antiphase | at least 20 | 59.277 | kHz | ff_hot | 59.277 | 61.565 | met on the schematic |
| -3 dB bandwidth, stretch | at least 50 | 59.277 | kHz | ff_hot | 59.277 | 61.565 | met on the schematic (stretch) |
| Supply current with every pixel at 10 nA, photocurrent and ladder current excluded | at most 80 | 38.53 | uA | tt | 38.53 | 38.53 | met on the schematic |
| Largest gap between the model's and the transistors' two-spot error curves | at most 0.1 | 0.0092 | px | ss_cold | 0.0052 | 0.0092 | met on the schematic |
| Settling to 0.1 px after pixel 12 steps from dark to 10 nA beside a steady 10 nA spot on pixel 4, recorded without a bound | no limit | 14.838 | us | tt | 12.86 | 16.942 | measured on the schematic (stretch) |
| Largest excursion in the same 10 nA step, recorded without a bound | no limit | 0.14823 | px | tt | 0.10842 | 0.21117 | measured on the schematic (stretch) |
| Settling to 0.1 px after pixel 12 steps from dark to 1 nA beside a steady 1 nA spot on pixel 4, recorded without a bound | no limit | 72.914 | us | tt | 72.124 | 74.476 | measured on the schematic (stretch) |
| Largest excursion in the same 1 nA step, recorded without a bound | no limit | 0.042212 | px | tt | 0.021687 | 0.080816 | measured on the schematic (stretch) |
| Settling to 0.1 px after a 10 nA spot moves from pixel 8 to pixel 9 with a 1 us edge, recorded without a bound | no limit | 8.5483 | us | tt | 8.5483 | 15.595 | measured on the schematic (stretch) |
| Largest excursion in the same spot hop, recorded without a bound | no limit | 0.68085 | px | tt | 0.54064 | 0.83225 | measured on the schematic (stretch) |
| One 1 nA spot stepped across all sixteen pixels, worst distance from the lit pixel, no fit, untrimmed | at most 0.5 | 0.28413 | px | ff_hot | 0.18833 | 0.28413 | met on the schematic |
| Shift of vC under one 1 nA spot when vc sinks the largest allowed DC load of 10 pA | at most 0.05 | 0.0156 | px | ff_hot | 0.0146 | 0.0156 | met on the schematic |
| -3 dB bandwidth, pixels 5 and 12 at 2.2 nA with 2.0 nA in antiphase | at least 8.6 | 12.328 | kHz | ff_hot iac=2.0n idc=2.2n | 12.328 | 13.358 | met on the schematic |
| Copy ratio fitted from the TIA cell at 10 nA, within 5 % of the drawn 4 | at least 3.8, at most 4.2 | 4.007 |  | ss_cold | 4.0035 | 4.007 | met on the schematic |
| Summer ratio fitted through the core's ports at 40 nA, mid-ladder, within 5 % of the drawn 1 | at least 0.95, at most 1.05 | 0.98702 |  | ss_cold | 0.98702 | 0.99948 | met on the schematic |
| Model's worst two-spot error, separations 1 to 8 px, ratios 1/9 to 9, brighter spot at 90 nA | at most 0.5 | 0.2254 | px | ss_cold | 0.18853 | 0.2254 | met on the schematic |

The drawn core alone, from `signoff run signoff/core.toml` in the same run:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS, Magic extraction and netgen | match |
| Spot straddling two adjacent pixels, core alone with its tails fed from the bench at 40 nA | 0.006164 px worst at ff_hot (limit 0.3) |
| Area | 14,349 um2 (594 um by 24 um) |
| Extracted wiring capacitance | 1,060 fF |

The channel draws 38.5 uA from vdd at tt with every pixel at 10 nA, photocurrent and
ladder current excluded, of which 0.6 uA is the dark clamps' leakers. The 1 uA bias current
comes from the bench and is not counted.

The bandwidth stretch of 50 kHz is met at every corner (59.3 kHz at ff_hot). Under the reference
paper's low-light case of 2.2 nA it is 12.3 kHz at ff_hot, against the paper's measured
8.6 kHz. The model follows the transistors' two-spot error curve within 0.0092 px at every
corner, against the specification's 0.1 px. All three planted faults are caught in the same run:
the TIA load fault by `tia_phase_margin` (3.6 deg at ss_cold and 1 nA), M6 drawn as three units
by `model_copy_ratio` (3.003 at ff_hot) and the layout fault by LVS.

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

vc has an output resistance of tens of megohms under a dim spot (23.4 Mohm under one 1 nA spot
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
model overstates the two-spot error by up to 0.11 px at 15 px (`doc/records`, made from the
model bench of the whole run behind the datasheet, whose table is the same as the run above).

## Layout

Every block is drawn by its own gdstk script in `layout/`, and the scripts share one MOS
drawing function (`layout/mos.py`). `layout/centroid.py` places the drawn blocks into one macro
of 726 um by 58 um (`doc/plots/channel_layout.png`, made by `make layout_plot`), and Magic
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

Each drawn block has a configuration of its own with DRC, LVS and one row of its function:

| Block | Configuration | Row | Worst, run | Area |
|---|---|---|---|---|
| TIA | `signoff/tia.toml` | loop phase margin, 1 to 100 nA (the specification's limit, 45 deg) | RESULT_TIA | RESULT_TIA_AREA |
| bias | `signoff/bias.toml` | tail current given to a TIA, 1.6 to 2.6 uA | RESULT_BIAS | RESULT_BIAS_AREA |
| DAC | `signoff/trim_dac.toml` | every code step within 0.5 LSB of one diode-side unit | RESULT_DAC | RESULT_DAC_AREA |
| core | `signoff/core.toml` | straddle on the core alone (the specification's limit, 0.3 px) | RESULT_CORE | RESULT_CORE_AREA |
| channel | `signoff/channel.toml` | one 10 nA spot across the sixteen pixels on the whole extraction (0.3 px) | RESULT_CHANNEL | RESULT_CHANNEL_AREA |

The top level's own wiring loads the models configuration's decks through
`benches/centroid_wires.spice`, which `make wires` writes from the extraction of the drawn
channel less each block's own extraction. It adds 4.5 fF to ndiode, 13 fF to vc and under
1 fF to each tail and bias line.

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
