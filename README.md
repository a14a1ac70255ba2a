# Icentra

Icentra is a trimmed one-axis focal-plane centroid channel in SKY130. It takes sixteen
photodiode currents and gives one centroid voltage, vC, for the tracking sensor beside whose
pixel array it sits. Each photocurrent enters an active-input current mirror, whose PMOS copy
feeds the tail of a PMOS pair linearized with symmetric diffusers. One gate of each pair sits on
a tap of a res_high_po ladder and the other on vC, and an NMOS mirror sums the branch currents
and closes the loop on vC. A 5-bit current DAC at vC, whose unit is a copy of the summed tail
current, trims the offset on the production tester.

```
 ph1..ph16 ──► tia[i] ──(2·iph)──► pair[i] ◄── ladder tap[i] ◄── vb_first … vb_last
                 ▲                   │  ▲
   ibias ─► bias ┘ vref, nbias, ncas │  └────────────── vc ──► output (1 pF)
                                     ▼                   ▲
                                 summer (NMOS) ──────────┤
                                     │ gate              │
                                     └──► trim_dac ◄─ trim[4:0]
```

## Results

All figures are from `signoff run signoff/icentra.toml` on the transistor schematics in
`cells/` with estimated wire loads (no layout is extracted yet), at the corners tt (1.8 V,
27 C), ss_cold (ss, 1.71 V, 0 C) and ff_hot (ff, 1.89 V, 70 C). Trim rows use 20 fixed-seed
mismatch samples. The table is signoff's own `spec/table.md` from that run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| TIA loop phase margin, photocurrent 1 nA to 100 nA | at least 45 | 81.24 | deg | ss_cold iph=30n | 81.24 | 85.18 | met on the schematic |
| Centroid loop phase margin at vC, uniform light 1 nA to 100 nA a pixel | at least 45 | 73.739 | deg | ff_hot iph=100n | 73.739 | 88.268 | met on the schematic |
| One spot at 10 nA stepped across all sixteen pixels, worst deviation from the best-fit line, typical | at most 0.3 | 0.014159 | px | tt | 0.014159 | 0.014159 | met on the schematic |
| One spot at 10 nA stepped across all sixteen pixels, worst deviation from the best-fit line | at most 0.3 | 0.014207 | px | ff_hot | 0.014159 | 0.014207 | met on the schematic |
| Spot straddling two adjacent pixels at 10 nA each, worst deviation from the best-fit line, extracted core | at most 0.3 | 0.009411 | px | ff_hot | 0.009249 | 0.009411 | met on the schematic |
| 70 nA on pixel 4, 10 to 90 nA on pixel 12, worst distance from the intensity-weighted mean | at most 0.5 | 0.12833 | px | ss_cold | 0.027826 | 0.12833 | met on the schematic |
| Offset after trim under uniform 10 nA light | at least -0.06, at most 0.06 | 0.024096 | px | tt sample 3 | -0.023155 | 0.024096 | met on the schematic |
| Offset with the trim code held, uniform 1, 10 and 100 nA light | at least -0.3, at most 0.3 | -0.16465 | px | ff_hot sample 20 | -0.16465 | 0.11877 | met on the schematic |
| Untrimmed offset under uniform 10 nA light, mean plus and minus three sigma | at least -0.5, at most 0.5 | 0.347 | px | tt, 3sigma of 20 samples | -0.28542 | 0.347 | met on the schematic (stretch) |
| -3 dB bandwidth, pixels 5 and 12 at 11.6 nA with 3.1 nA in antiphase | at least 20 | 35.535 | kHz | ff_hot | 35.535 | 37.637 | met on the schematic |
| -3 dB bandwidth, stretch | at least 50 | 35.535 | kHz | ff_hot | 35.535 | 37.637 | missed on the schematic (stretch) |
| Supply current with every pixel at 10 nA, photocurrent and ladder current excluded | at most 80 | 37.63 | uA | tt | 37.63 | 37.63 | met on the schematic |
| Largest gap between the model's and the transistors' two-spot error curves | at most 0.1 |  | px |  |  |  | not measured |
| One 1 nA spot stepped across all sixteen pixels, worst distance from the lit pixel, no fit, untrimmed | at most 0.5 | 0.29107 | px | ff_hot | 0.19413 | 0.29107 | met on the schematic |
| Shift of vC under one 1 nA spot when vc sinks the largest allowed DC load of 10 pA | at most 0.05 | 0.030503 | px | ff_hot | 0.027557 | 0.030503 | met on the schematic |

The channel draws 37.6 uA from vdd at tt with every pixel at 10 nA, photocurrent and
ladder current excluded, against the 40 uA planned. The 1 uA bias current comes from the bench
and is not counted.

The model agreement row has no figure, because the model is not built yet. The bandwidth
stretch of 50 kHz is missed at every corner (35.5 kHz at ff_hot), and the stretch on the
untrimmed offset is met (0.35 px at three sigma). As a cross-check of `tia_loop`, the closed-loop
step of one TIA from 90 nA to 100 nA at tt (`make tia_step`, signoff sim on the schematic) has
no overshoot and settles to 1 % in 703 ns, which bounds the equivalent phase margin at 76
degrees or more against the 83 degrees that `tia_loop` reads at 100 nA and tt in the same
signoff run.

## Ports

| Port | Direction | Description |
|---|---|---|
| ph1 … ph16 | input | photodiode cathodes; each photodiode sinks 1 nA to 100 nA from its pin, an unlit pixel none |
| vb_first, vb_last | input | ladder ends, 0.250 V at pixel 1 and 0.475 V at pixel 16 |
| vc | output | centroid voltage, 1 + 15·(vC − vb_first)/(vb_last − vb_first) pixels; capacitive load only (1 pF nominal), at most 10 pA of DC load |
| trim0 … trim4 | input | static trim code, offset binary, code 16 gives no correction; a higher code lowers vC by about 0.05 px a step |
| ibias | input | 1 uA into the pin |
| vdd, vss | supply | 1.71 V to 1.89 V |

vc has an output resistance of several megohms under a dim spot (46 Mohm under one 1 nA spot
at ff_hot, vc_load bench), so a tester or an ADC must read it through a buffer whose input
draws at most 10 pA. That load moves a 1 nA spot by at most 0.05 px (`vc_load_shift`).

## Operation

The photodiode node is held near vref by a first stage whose diode load tracks
M5, so its gain stays below 2 and its output pole follows the photocurrent. M6 copies twice the
photocurrent into the pair's tail. The pair's diffusers have 1.5 times the input's strength,
chosen by `tools/diffuser_sweep.py` for the smallest worst two-spot error over the corners
(`doc/plots/pair_transfer.png`). The summer's diode is W/L 3, so it stays saturated for one
1 nA spot at ff_hot. Sixteen unit slices sit on the diode side and the DAC's slices on the vC
side, so code 16 is exact at every corner.

The trim is searched on the typical models at 27 C and 1.8 V under uniform 10 nA light, by
successive approximation from the MSB followed by the neighbouring codes
(`icentra/trim.py`). The held-code rows hold that code on the same mismatch sample at each
corner under uniform 1, 10 and 100 nA.

## Use

| Command | What it does |
|---|---|
| `make typical` | the whole channel at tt, vC as one 10 nA spot steps across the sixteen pixels, and the worst deviation |
| `make trim SEED=7` | trim search on mismatch sample 7 at typical; code and residual in `build/trim/seed7/trim.txt` |
| `make bench BENCH=two_spot CORNER=ss_cold` | one bench at one corner |
| `make test` | the test command: pytest, then `signoff run` on each configuration in `signoff/`, then the open items |
| `make tia_step` | closed-loop step of one TIA at 100 nA, the cross-check of `tia_loop` |
| `make gmid`, `make diffuser` | the gm/ID tables and the diffuser sweep |

The project needs ngspice, Python 3.11 with pytest, the SKY130 kit under `$PDK_ROOT`, and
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
| `signoff/` | configuration, the exact copy of the locked limits, the pending list |
| `tools/` | gm/ID sweep and diffuser sweep |
| `doc/` | design review, failure notes, plots |
| `tests/` | pytest tests and their inputs in `tests/cases/` |
