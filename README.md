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
20 fixed-seed mismatch samples. The table is signoff's own `spec/table.md` from that run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| TIA loop phase margin, photocurrent 1 nA to 100 nA | at least 45 | 78.8 | deg | ss_cold iph=30n | 78.8 | 83.458 | met on the schematic |
| Centroid loop phase margin at vC, uniform light 1 nA to 100 nA a pixel | at least 45 | 72.856 | deg | ff_hot iph=100n | 72.856 | 88.778 | met on the schematic |
| One spot at 10 nA stepped across all sixteen pixels, worst deviation from the best-fit line, typical | at most 0.3 | 0.012847 | px | tt | 0.012847 | 0.012847 | met on the schematic |
| One spot at 10 nA stepped across all sixteen pixels, worst deviation from the best-fit line | at most 0.3 | 0.013149 | px | ss_cold | 0.012555 | 0.013149 | met on the schematic |
| Spot straddling two adjacent pixels at 10 nA each, worst deviation from the best-fit line, extracted core | at most 0.3 | 0.008894 | px | ss_cold | 0.008734 | 0.008894 | met on the schematic |
| 70 nA on pixel 4, 10 to 90 nA on pixel 12, worst distance from the intensity-weighted mean | at most 0.5 | 0.1484 | px | ss_cold | 0.080689 | 0.1484 | met on the schematic |
| Offset after trim under uniform 10 nA light | at least -0.06, at most 0.06 | 0.023363 | px | tt sample 15 | -0.013893 | 0.023363 | met on the schematic |
| Offset with the trim code held, uniform 1, 10 and 100 nA light | at least -0.3, at most 0.3 | -0.14898 | px | ff_hot sample 19 | -0.14898 | 0.096338 | met on the schematic |
| Untrimmed offset under uniform 10 nA light, mean plus and minus three sigma | at least -0.5, at most 0.5 | 0.34422 | px | tt, 3sigma of 20 samples | -0.12882 | 0.34422 | met on the schematic (stretch) |
| -3 dB bandwidth, pixels 5 and 12 at 11.6 nA with 3.1 nA in antiphase | at least 20 | 59.221 | kHz | ff_hot | 59.221 | 61.249 | met on the schematic |
| -3 dB bandwidth, stretch | at least 50 | 59.221 | kHz | ff_hot | 59.221 | 61.249 | met on the schematic (stretch) |
| Supply current with every pixel at 10 nA, photocurrent and ladder current excluded | at most 80 | 37.95 | uA | tt | 37.95 | 37.95 | met on the schematic |
| Largest gap between the model's and the transistors' two-spot error curves | at most 0.1 |  | px |  |  |  | not measured |
| One 1 nA spot stepped across all sixteen pixels, worst distance from the lit pixel, no fit, untrimmed | at most 0.5 | 0.2682 | px | ff_hot | 0.16833 | 0.2682 | met on the schematic |
| Shift of vC under one 1 nA spot when vc sinks the largest allowed DC load of 10 pA | at most 0.05 | 0.01573 | px | ff_hot | 0.014721 | 0.01573 | met on the schematic |
| -3 dB bandwidth, pixels 5 and 12 at 2.2 nA with 2.0 nA in antiphase | at least 8.6 | 12.07 | kHz | ff_hot iac=2.0n idc=2.2n | 12.07 | 12.96 | met on the schematic |

The drawn core alone, from `signoff run signoff/core.toml` in the same run:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS, Magic extraction and netgen | match |
| Spot straddling two adjacent pixels, core alone with its tails fed from the bench at 40 nA | 0.006164 px worst at ff_hot (limit 0.3) |
| Area | 14,349 um2 (594 um by 24 um) |
| Extracted wiring capacitance | 1,060 fF |

The channel draws 38.0 uA from vdd at tt with every pixel at 10 nA, photocurrent and
ladder current excluded. The 1 uA bias current comes from the bench and is not counted.

The bandwidth stretch of 50 kHz is now met at every corner (59.2 kHz at ff_hot). The copy ratio
of 4 gave 69.9 kHz at ff_hot on the schematic core without wire loads, and the drawn buses
put about 0.33 pF on vC and 0.17 pF on the summer's diode, which takes it to 59.2 kHz. Under
the reference paper's low-light case of 2.2 nA it is 12.1 kHz at ff_hot, against the paper's
measured 8.6 kHz. The model agreement row has no figure, because the model is not built yet.
Both planted faults are caught in the same run: the TIA load fault by `tia_phase_margin`
(17.6 deg at ss_cold and 100 nA) and the layout fault by LVS.

As a cross-check of `tia_loop`, the closed-loop step of one TIA from 90 nA to 100 nA at tt with
m = 4 (`make tia_step`, signoff sim on the schematic, run after the CI run above) has no
overshoot and settles to 1 % in 678 ns, which bounds the equivalent phase margin at 76 degrees
or more, against the 79.5 to 83 degrees that `tia_loop` reads at tt.

## Ports

| Port | Direction | Description |
|---|---|---|
| ph1 … ph16 | input | photodiode cathodes; each photodiode sinks 1 nA to 100 nA from its pin, an unlit pixel none |
| vb_first, vb_last | input | ladder ends, 0.250 V at pixel 1 and 0.475 V at pixel 16 |
| vc | output | centroid voltage, 1 + 15·(vC − vb_first)/(vb_last − vb_first) pixels; capacitive load only (1 pF nominal), at most 10 pA of DC load |
| trim0 … trim4 | input | static trim code, offset binary, code 16 gives no correction; a higher code lowers vC by about 0.05 px a step |
| ibias | input | 1 uA into the pin |
| vdd, vss | supply | 1.71 V to 1.89 V |

vc has an output resistance of tens of megohms under a dim spot (23.6 Mohm under one 1 nA spot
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
side, so code 16 is exact at every corner.

The trim is searched on the typical models at 27 C and 1.8 V under uniform 10 nA light, by
successive approximation from the MSB followed by the neighbouring codes
(`icentra/trim.py`). The held-code rows hold that code on the same mismatch sample at each
corner under uniform 1, 10 and 100 nA.

## Layout

The core is drawn by `layout/core.py` with gdstk as one row of 594 um by 24 um
(`doc/plots/core_layout.png`, made by `make layout_plot`).

- The pairs sit in pixel order at a pitch of 33.16 um, each in its own n-well tied to its tail.
  Each input is two 10 um fingers in an ABBA pattern, flanked by the diffusers, with a dummy
  finger shorted to the tail at each end of the pair.
- The fifteen ladder bars (1.41 um by 28 um) lie end to end under the pair row, with a dummy bar
  tied to vss at each end. Each junction then sits under its pair and reaches the tap gate by
  one straight metal1 wire. We chose this over bars side by side, which the plan named, to
  avoid sixteen tap wires along the row. A linear gradient of sheet resistance bows the taps
  by one eighth of the end-to-end change, about 0.02 px for 1 % across the 560 um (a hand
  estimate, not simulated).
- The summer sits at the right end as D A B B A D, each device two 8.625 um fingers.
- vc, vcd and ndiode run along the row on metal2, and every port is labelled on metal in the
  top cell.

## Use

| Command | What it does |
|---|---|
| `make typical` | the whole channel at tt, vC as one 10 nA spot steps across the sixteen pixels, and the worst deviation |
| `make trim SEED=7` | trim search on mismatch sample 7 at typical; code and residual in `build/trim/seed7/trim.txt` |
| `make bench BENCH=two_spot CORNER=ss_cold` | one bench at one corner |
| `make test` | the test command: pytest, then `signoff run` on each configuration in `signoff/`, then the open items |
| `make layout` | draws the core into `build/layout/core.gds` and runs DRC, extraction and LVS through signoff |
| `make layout_plot` | the picture of the drawn core, `doc/plots/core_layout.png` |
| `make crossings` | the shortest benches at the crossings of the specification's ranges, outside CI (`doc/crossings.md`) |
| `make tia_step` | closed-loop step of one TIA at 100 nA, the cross-check of `tia_loop` |
| `make gmid`, `make diffuser` | the gm/ID tables and the diffuser sweep |

The project needs ngspice, Magic, netgen, KLayout, Python 3.11 with pytest and gdstk (and
matplotlib for the plots), the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool, which runs every bench at every corner and holds each
figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`,
which `make test` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, sizes with their reasons |
| `benches/` | ngspice decks, one a row, and the trim search's deck |
| `icentra/` | error extraction, trim search, post scripts and the trim command bench |
| `layout/` | the gdstk script that draws the core |
| `signoff/` | configurations of the channel and of the drawn core, exact copies of the locked limits, the pending list |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `tools/` | gm/ID sweep, diffuser sweep, layout picture |
| `doc/` | design review, crossing record, failure notes, plots |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
