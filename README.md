# Icentra

Icentra is a trimmed one-axis focal-plane centroid channel in SKY130. It takes sixteen
photodiode currents and gives one centroid voltage, vC, for the tracking sensor beside whose
pixel array it sits. Each photocurrent enters an active-input current mirror, whose PMOS copy
feeds the tail of a PMOS pair linearized with symmetric diffusers. One gate of each pair sits on
a tap of a res_high_po ladder and the other on vC, and an NMOS mirror sums the branch currents
and closes the loop on vC. A 5-bit current DAC at vC, whose unit is a copy of the summed tail
current, trims the offset on the production tester. A window register, written by the
microcontroller over a serial port, can shut every pixel outside a window, so that a stray spot
or a reflection there no longer moves the reading. A unity-gain buffer drives the reading onto
`out`, a line that several channels share into one ADC pin, each taking it while its `oe` is
high.

```
 ph1..ph16 ──► tia[i] ──(4·iph)──► pair[i] ◄── ladder tap[i] ◄── vb_first … vb_last
   en[i] ───────┤                    │  ▲
   ibias ─► bias ┘ vref, nbias, ncas │  └────────────── vc ──► buffer ──► out (line, ADC)
                 └─ pbuf ────────────┼───────────────────┼──────┘  ▲
                                     ▼                   ▲         oe
                                 summer (NMOS) ──────────┤
                                     │ gate              │
                                     └──► trim_dac ◄─ trim[4:0]
 sclk, sdi, cs_n, rst_n ─► window (logic) ─► en[1:16], sdo
```

## Results

All figures are from the clean-clone CI run of this landing (`bash .ci/run` with an empty HOME,
Mon Dec 21 2026, exit 0), which runs `signoff run` on every configuration in `signoff/`, at the
corners tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, 0 C) and ff_hot (ff, 1.89 V, 70 C). Every block
(bias, the sixteen TIAs, the core, the DAC and the output buffer) is simulated from its drawn
layout, extracted by Magic with capacitance, and the top level's own wire loads come from the
extraction of the whole drawn channel. Trim rows, the centred spot among them, use 20 fixed-seed
mismatch samples. The other rows are taken without mismatch. With mismatch a lone spot reads
further from its pixel, and a 1 nA spot fails the dim-spot row's 0.5 px on most samples at
ff_hot even after trim, for the reason given below for the centred spot. All seven
configurations end SIGNOFF PASS. The run took 25 min 54 s on 8 cores (`make test` 1,550 s). The
table is signoff's own `spec/table.md` of `signoff/icentra.toml` from that run. The window
register's rows are at no corner and stand at tt. `doc/datasheet.md` and `doc/records` were
written in the same clean clone from that run's folder (`make records`, then `make datasheet`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| TIA loop phase margin, photocurrent 1 nA to 100 nA | at least 45 | 81.319 | deg | ss_cold iph=1n | 81.319 | 86.701 | met |
| Centroid loop phase margin at vC, uniform light 1 nA to 100 nA a pixel | at least 45 | 68.014 | deg | ff_hot iph=100n | 68.014 | 88.114 | met |
| One spot at 10 nA stepped across all sixteen pixels, worst deviation from the best-fit line, typical | at most 0.3 | 0.009553 | px | tt | 0.009553 | 0.009553 | met |
| One spot at 10 nA stepped across all sixteen pixels, worst deviation from the best-fit line | at most 0.3 | 0.011887 | px | ff_hot | 0.008119 | 0.011887 | met |
| Spot straddling two adjacent pixels at 10 nA each, worst deviation from the best-fit line, extracted core | at most 0.3 | 0.007083 | px | ff_hot | 0.004966 | 0.007083 | met |
| 70 nA on pixel 4, 10 to 90 nA on pixel 12, worst distance from the intensity-weighted mean | at most 0.5 | 0.14987 | px | ss_cold | 0.081689 | 0.14987 | met |
| Offset after trim under uniform 10 nA light | at least -0.06, at most 0.06 | 0.022099 | px | tt sample 7 | -0.020787 | 0.022099 | met |
| Offset with the trim code held, uniform 1, 10 and 100 nA light | at least -0.3, at most 0.3 | -0.18488 | px | ff_hot sample 5 | -0.18488 | 0.12798 | met |
| Untrimmed offset under uniform 10 nA light, mean plus and minus three sigma | at least -0.5, at most 0.5 | 0.3425 | px | tt, 3sigma of 20 samples | -0.12416 | 0.3425 | met (stretch) |
| -3 dB bandwidth, pixels 5 and 12 at 11.6 nA with 3.1 nA in antiphase | at least 20 | 53.442 | kHz | ff_hot | 53.442 | 54.847 | met |
| -3 dB bandwidth, stretch | at least 50 | 53.442 | kHz | ff_hot | 53.442 | 54.847 | met (stretch) |
| Supply current with every pixel at 10 nA, photocurrent and ladder current excluded | at most 80 | 72.341 | uA | tt | 72.341 | 72.341 | met |
| Largest gap between the model's and the transistors' two-spot error curves | at most 0.1 | 0.012467 | px | ss_cold | 0.005467 | 0.012467 | met |
| Window register against its reference model, every window, the off state, cut and refused frames | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown or floating outputs of the window register after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routed window register, setup slack at the slow corner (ss, 1.60 V, 100 C), sclk at 20 MHz, 5 % derate | at least 0 | 0.543 | ns | tt | 0.543 | 0.543 | met |
| Routed window register, hold slack at the slow corner | at least 0 | 0.913 | ns | tt | 0.913 | 0.913 | met |
| Routed window register, setup slack at the fast corner (ff, 1.95 V, -40 C) | at least 0 | 3.297 | ns | tt | 3.297 | 3.297 | met |
| Routed window register, hold slack at the fast corner | at least 0 | 0.258 | ns | tt | 0.258 | 0.258 | met |
| Routed window register, violations left by the detailed router | at most 0 | 0 |  | tt | 0 | 0 | met |
| 50 nA on pixel 8 with a 90 nA stray spot on pixel 15, then on pixel 1, window on pixels 5 to 11, worst distance from pixel 8's reading alone | at most 0.05 | 0.023673 | px | ff_hot | 0.0013 | 0.023673 | met |
| Settling to 0.1 px of the final reading after the window is written, from the frame's ninth bit, recorded without a bound | no limit | 4.5554 | us | tt | 3.2868 | 5.1869 | measured (stretch) |
| Shift of a lone 1 nA spot when a shut pixel far from it is lit at 100 nA | at most 0.02 | 0.0073533 | px | ff_hot | 0.0024067 | 0.0073533 | met |
| Settling to 0.1 px after pixel 12 under 100 nA is enabled beside a steady 10 nA spot on pixel 4 | no limit | 3.9016 | us | tt | 3.8043 | 4.0791 | measured (stretch) |
| Settling to 0.1 px after pixel 12 steps from dark to 10 nA beside a steady 10 nA spot on pixel 4, recorded without a bound | no limit | 17.263 | us | tt | 15.469 | 19.467 | measured (stretch) |
| Largest excursion in the same 10 nA step, recorded without a bound | no limit | 0.17136 | px | tt | 0.12762 | 0.23731 | measured (stretch) |
| Settling to 0.1 px after pixel 12 steps from dark to 1 nA beside a steady 1 nA spot on pixel 4, recorded without a bound | no limit | 80.854 | us | tt | 78.896 | 129.99 | measured (stretch) |
| Largest excursion in the same 1 nA step, recorded without a bound | no limit | 0.062507 | px | tt | 0.036374 | 0.10968 | measured (stretch) |
| Settling to 0.1 px after a 10 nA spot moves from pixel 8 to pixel 9 with a 1 us edge, recorded without a bound | no limit | 10.013 | us | tt | 10.013 | 19.889 | measured (stretch) |
| Largest excursion in the same spot hop, recorded without a bound | no limit | 0.73139 | px | tt | 0.56648 | 0.92553 | measured (stretch) |
| Noise at out, 1 Hz to 1 MHz, spot on pixels 8 and 9 at 10 nA each, rms, recorded without a bound | no limit | 0.0085839 | px | tt | 0.0082855 | 0.0090714 | measured (stretch) |
| Transfer from vdd to out at 1 kHz under uniform 10 nA light, recorded without a bound | no limit | 0.0064301 | px/V | tt | 0.0064301 | 0.0084817 | measured (stretch) |
| Transfer from vdd to out at 100 kHz under uniform 10 nA light, recorded without a bound | no limit | 0.46492 | px/V | tt | 0.46492 | 0.49726 | measured (stretch) |
| Ten conversions at 100 kS/s with a 2 us sample, capacitor precharged to 0 V and vdd in turn, 10 nA on pixel 3 and on pixel 12, worst sample against the line before the first | at most 0.05 | 0.020086 | px | ff_hot | 0.011303 | 0.020086 | met |
| Shortest sample that holds the same 0.05 px, read from the traces of the 2 us run, recorded without a bound | no limit | 0.57719 | us | tt | 0.57719 | 0.61233 | measured (stretch) |
| Two channels on one line, spots on pixels 3 and 14 at 10 nA and at 1 nA, line and vC 2 us after oe moves either way, worst distance from the undisturbed readings | at most 0.05 | 0.006157 | px | ff_hot | 0.004288 | 0.006157 | met |
| One 1 nA spot stepped across all sixteen pixels, worst distance from the lit pixel, no fit, untrimmed | at most 0.5 | 0.3348 | px | ff_hot | 0.22933 | 0.3348 | met |
| Shift of vC under one 1 nA spot when vc sinks the largest allowed DC load of 10 pA | at most 0.05 | 0.015481 | px | ff_hot | 0.014506 | 0.015481 | met |
| -3 dB bandwidth, pixels 5 and 12 at 2.2 nA with 2.0 nA in antiphase | at least 8.6 | 11.107 | kHz | ff_hot iac=2.0n idc=2.2n | 11.107 | 11.939 | met |
| 70 nA on pixel 2, 10 to 90 nA on pixel 15, worst distance from the intensity-weighted mean | at most 0.5 | 0.37089 | px | ff_hot | 0.29909 | 0.37089 | met (stretch) |
| Offset of a spot on pixels 8 and 9 at 10 nA each with the trim code held, mean plus and minus three sigma | at least -0.3, at most 0.3 | -0.47509 | px | ff_hot, 3sigma of 20 samples | -0.47509 | 0.40602 | missed (stretch) |
| Untrimmed offset at vc under uniform 10 nA light, mean plus and minus three sigma, recorded without a bound | no limit | -0.091221 | px | tt, 3sigma of 20 samples | -0.091221 | 0.26487 | measured (stretch) |
| Copy ratio fitted from the TIA cell at 10 nA, within 5 % of the drawn 4 | at least 3.8, at most 4.2 | 4.0055 |  | ss_cold | 4.0019 | 4.0055 | met |
| Summer ratio fitted through the core's ports at 40 nA, mid-ladder, within 5 % of the drawn 1 | at least 0.95, at most 1.05 | 0.98702 |  | ss_cold | 0.98702 | 0.99948 | met |
| Model's worst two-spot error, separations 1 to 8 px, ratios 1/9 to 9, brighter spot at 90 nA | at most 0.5 | 0.22413 | px | ss_cold | 0.18873 | 0.22413 | met |

The whole drawn channel, from `signoff run signoff/channel.toml` in the same run:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS, Magic extraction and netgen, against every cell file | 500 devices and 45 ports match |
| LEF abstract written by Magic | signoff's lef check passed (size, every pin on its own net's metal, all metal under a pin or an obstruction) |
| One 10 nA spot across the sixteen pixels on the whole extraction (`channel_function`) | 0.011928 px worst at ff_hot (limit 0.3) |
| Macro | 798.8 um by 75.4 um in the LEF, 60,213 um2 of drawn area |
| Extracted wiring capacitance | 3,800 fF |

The channel draws 72.3 uA from vdd at tt with every pixel at 10 nA, photocurrent and ladder
current excluded. The output buffer takes 34 uA of it (its 32 uA tail, the 1 uA well follower
and its 1 uA bias branch), because a sampling capacitor that comes back from vdd brings 7.2 pC
that must leave the line within the sample. The 1 uA bias current comes from the bench and is
not counted.

The bandwidth stretch of 50 kHz is met at every corner (53.4 kHz at ff_hot, 54.1 kHz before the
buffer), but the aim of 60 kHz at ff_hot is missed. Drawing the core had cost 10 kHz, and the
DAC's wiring on ndiode costs 4 kHz more, because the summer's diode pole sits near the vC pole
at ff_hot (`doc/failures/bandwidth-aim-with-every-block-drawn.md`). The buffer puts about
14 fF on vC, because its input pair's well follows vC. Under the reference paper's low-light
case of 2.2 nA the bandwidth is 11.1 kHz at ff_hot, against the paper's measured 8.6 kHz. The
centroid loop's margin fell from 73.2 to 68.0 deg at ff_hot and 100 nA with the buffer on vC.
The model follows the transistors' two-spot error curve within 0.0125 px at every corner,
against the specification's 0.1 px.

The trim is now searched and read at out. The buffer's devices are new mismatch draws, so
every sample changed: the worst residual after trim is 0.022 px, the held code stays within
0.185 px, and the untrimmed offset at out is 0.343 px at three sigma (mean 0.109 px, sigma
0.078 px), against 0.265 px at vC on the same samples (mean 0.087 px, sigma 0.059 px). The
buffer's own offset is about 0.76 mV sigma on these samples.

Two stretch rows state the channel's weaknesses plainly. Two spots far apart (70 nA on pixel 2,
10 to 90 nA on pixel 15) read within 0.37 px of their weighted mean, under 0.5 px, and the
window mode is the product's answer to a stray spot. A spot on pixels 8 and 9 read at the held
code is off by up to 0.475 px at three sigma at ff_hot, which misses the row's 0.3 px, because
the uniform trim nulls the mean offset of all sixteen pairs while a spot sees only the pairs
under it. That row stands in `signoff/pending`.

Every planted fault is caught in the same run:

| Fault | Configuration | Caught by |
|---|---|---|
| TIA load drawn W/L 1/8 (layout and schematic) | `signoff/icentra.toml` | `tia_phase_margin`, 2.8 deg at ss_cold and 1 nA |
| M6 drawn as three units (layout and schematic) | `signoff/icentra.toml` | `model_copy_ratio`, 3.002 at ff_hot |
| the window's last pixel compared exclusively in `rtl/window.sv` | `signoff/icentra.toml` | `window_tb_failures`, 1401 |
| two M1 fingers of the buffer's pair drained on drv in its layout | `signoff/buffer.toml` | LVS, four low-Vt pfets against three |
| two M6 drains on vdd in the TIA's layout | `signoff/tia.toml` | LVS, nine pfets against eight |
| one bit-3 unit of the DAC drawn on bit 4 | `signoff/trim_dac.toml` | LVS, bit 3 and bit 4 one unit off |
| tail reference drawn at the TIA tail's size | `signoff/bias.toml` | `tail_current`, 0.98 uA at ss_cold |
| one summer output finger on ndiode | `signoff/core.toml` | LVS |

The scan's best-fit slope at vC is 0.985 at every corner (read position 1.11 px at pixel 1 and
15.88 px at pixel 16 at tt, scan bench of the same run). Most of this gain error comes from the
summer's ratio, which follows vC through its output device's drain voltage (fitted 0.975 at
0.25 V and 0.994 at 0.475 V at tt, a scratch look at the model bench's summer sweep). The
buffer adds its own, a gain of 0.984 at tt, 0.986 at ss_cold and 0.970 at ff_hot from vC to out
(model bench of the same run). The linearity rows judge the deviation from the best-fit line,
and no row holds the gain.

As a cross-check of `tia_loop`, the closed-loop step of one TIA from 90 nA to 100 nA at tt with
m = 4 (`make tia_step`, signoff sim on the schematic, run before the dark clamp was added) has no
overshoot and settles to 1 % in 678 ns, which bounds the equivalent phase margin at 76 degrees
or more, against the 79.5 to 83 degrees that `tia_loop` read at tt then.

## Ports

The LEF (`build/layout/centroid.lef`, written by Magic from the drawn macro) gives every pin
the direction and use below.

| Port | LEF direction | LEF use | Description |
|---|---|---|---|
| ph1 … ph16 | INPUT | ANALOG | photodiode cathodes; each photodiode sinks 1 nA to 100 nA from its pin, an unlit pixel none |
| vb_first, vb_last | INPUT | ANALOG | ladder ends, 0.250 V at pixel 1 and 0.475 V at pixel 16 |
| ibias | INPUT | ANALOG | 1 uA into the pin |
| trim0 … trim4 | INPUT | SIGNAL | static trim code, offset binary, code 16 gives no correction; a higher code lowers vC by about 0.05 px a step |
| en1 … en16 | INPUT | SIGNAL | pixel enables, high counts the pixel; from the window register's en outputs, or tied high |
| oe | INPUT | SIGNAL | output enable, high gives the line to this channel's buffer |
| out | OUTPUT TRISTATE | ANALOG | buffered centroid voltage for the ADC; high impedance while oe is low |
| vc | OUTPUT | ANALOG | centroid voltage, test pin; capacitive load only (1 pF nominal), at most 10 pA of DC load |
| vdd | INOUT | POWER | 1.71 V to 1.89 V, a 2.4 um metal4 strap along the macro |
| vss | INOUT | GROUND | 0 V, a 2.4 um metal4 strap along the macro |

The position is 1 + 15·(V − vb_first)/(vb_last − vb_first) pixels, read at out. The trim rows,
the untrimmed offset at vc aside, are read at out, as are the noise, supply-rejection and
readout rows. The other position rows and the bandwidth rows are taken at vC, and at out the
buffer's gain of 0.970 to 0.986 from vC to out (model bench of the run above) and its offset add
to their errors. vc has an output resistance of tens of megohms under a dim spot (23.5 Mohm
under one 1 nA spot at ff_hot, `vc_load`), so it is a test pin: any load on it must draw at most
10 pA, which moves a 1 nA spot by at most 0.05 px (`vc_load_shift`).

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
| Dark to 10 nA beside a steady 10 nA spot, settling to 0.1 px | 17.2 us | 15.4 us | 19.3 us |
| the same, largest excursion | 0.176 px | 0.132 px | 0.244 px |
| Dark to 1 nA beside a steady 1 nA spot, settling to 0.1 px | 79.5 us | 77.5 us | 131.2 us |
| the same, largest excursion | 0.066 px | 0.039 px | 0.116 px |
| 10 nA spot from pixel 8 to pixel 9 in 1 us, settling to 0.1 px | 9.9 us | 9.9 us | 19.9 us |
| the same, largest excursion (against the motion) | 0.742 px | 0.575 px | 0.942 px |

Without the clamp the same benches read 25.8, 180 and 35.7 us at tt and a 3.1 px excursion
in the hop (first run of the benches, before the clamp). The excursion of the steps is the
loop's own overshoot and did not change.

## Window mode

The pairs are linear for about 8 px either side of their tap, so a stray spot or a reflection
far from the tracked spot pulls the reading (two spots 13 px apart read up to 0.37 px from
their weighted mean in `two_spot_wide`). The microcontroller can write a window around the
tracked spot, and every pixel outside it stops counting.

Each TIA steers its copy at M6's drains. M6's four drains meet on a node, copy, and a PMOS pair
sends it into the tail (M13, gate enb) or into vss (M14, gate en), with a local inverter making
enb from the pin. M6's gates are never switched, because at ss_cold a PMOS pass on them would
have only about 0.84 V of drive and sit in weak inversion (design review of the architecture,
section 20, a hand estimate). The tail sits 1.0 to 1.2 V above
vss, so M13 is strongly on with its gate at 0 V, while M14's gate sits 0.5 V or more above its
source (ss_cold and ff_hot at 10 nA, supply bench on the schematics). A shut pixel keeps M5 and
M6 biased and its photodiode node held, so it returns as soon as its tail recharges.

The window register, `rtl/window.sv`, is written over a serial port (sclk, sdi, cs_n, SPI mode
0) with one clock and an asynchronous reset. A frame is nine bits, most significant first: the
first pixel's code (pixel k is code k − 1), the last pixel's code and an on bit. The ninth
rising edge applies it, so a frame cut short changes nothing, and a frame whose first code lies
above its last is refused and leaves the window as it was. sdo returns the applied window and,
as a tenth bit, whether the last frame was refused. Reset turns the window off, so every en is
high and the channel reads as it does without the window. `rtl/README.md` has the register's
ports and frame. It drives the enables from flip-flops, so the TIAs never see a decoding glitch.

| Figure, from the run above | tt | ss_cold | ff_hot |
|---|---|---|---|
| window_rejection: 50 nA on pixel 8, 90 nA stray on pixel 15 and then on pixel 1, window 5 to 11, worst distance from pixel 8 alone (limit 0.05 px) | 0.0013 px | 0.0011 px | 0.0235 px |
| settling after the frame's ninth bit, to 0.1 px | 4.5 us | 3.8 us | 5.1 us |
| disabled_pixel_leak: shut pixel at 100 nA, shift of a lone 1 nA spot (limit 0.02 px) | 0.0029 px | 0.0024 px | 0.0073 px |
| enable_return: pixel 12 enabled under 100 nA beside a 10 nA spot on pixel 4, settling to 0.1 px | 3.8 us | 3.8 us | 4.0 us |

The rejection bench runs the whole channel on its extracted blocks with the register in the
run. ngspice's d_cosim runs `rtl/window.sv` in Icarus through a shim with one input and one
output vector (`benches/window_cosim.sv`), bridges bring its enables to vdd with 3 ns edges
through 1 kohm, and the bench drives the frame at 20 MHz. With the window off, the stray spot on
pixel 15 pulls the reading from 8.06 to 12.51 px at tt, and the written window brings it back
within 0.0013 px. At ff_hot the window leaves 0.024 px, which we take to be the shut dark
pixels' leakage leaving the reading along with the stray spot's light (not isolated by a run).
An enabled pixel under 100 nA overshoots by 1.6 to 2.1 px, the loop's own response to a 7 px
step, and settles in under 4.1 us. The goals of both settling times are 10 us.

The register's testbench (`rtl/window_tb.sv`, Icarus) drives every pair of first and last codes
with the on bit set in frames of nine, ten and sixteen bits and with it clear, cut frames of 0 to 8 bits, refused frames,
1000 seeded random frames and resets inside frames. It checks en and sdo against a reference
model of the decode and counts its failures, and its reset test counts every unknown output
after reset. `flow/window/run.sh` takes the register through the kit's stock OpenROAD flow
(sky130hd, 176 cells on a 100 by 100 um die) with sclk at 20 MHz, input delays of 2 to 10 ns
after sclk's falling edge and sdo due 10 ns before the rising edge, and reports the worst slack
at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, −40 C) corners with a 5 % derate from
OpenSTA on the routed design, with one typical set of parasitics at both corners.

| Register figure, from the run above | Result |
|---|---|
| testbench failures, unknowns after reset | 0 and 0 |
| setup and hold slack, slow corner | 0.543 and 0.913 ns |
| setup and hold slack, fast corner | 3.297 and 0.258 ns |
| routed DRC violations | 0 |

## Readout

Each channel drives its reading onto `out` through its own buffer (`cells/buffer.spice`), so a
microcontroller's ADC can sample it, and the channels of a sensor share one line and one ADC
pin. The buffer is a five-transistor follower on a 32 uA tail, biased by one more branch of the
bias block (pbuf, 1 uA). Its input pair is eight low-Vt PMOS fingers a side in weak inversion,
each finger an instance of its own, because the kit draws one mismatch value an instance
whatever its m. The standard PMOS would need 1.1 to 1.2 V of VSG and leave the tail no headroom
at 1.71 V (`doc/failures/buffer-input-pair-headroom.md`). The pair sits in a well of its own,
held at the level of cs by a follower of vC (M13). With the well on vdd the pair put 350 fF on
vC and cost 14 % of the bandwidth, and with the well on cs every sampling kick that lifted cs
coupled onto vC (`doc/failures/buffer-input-capacitance.md`). The buffer puts about 14 fF on vC
at ff_hot (scratch AC run of the buffer alone).

The feedback is taken from the buffer's internal node drv, which the pair's output always
drives, and a least-size NMOS pass device under oe connects drv to the line. A buffer whose oe
is low keeps following its own vC, so its input pair returns no charge to vC when its turn
comes (design review of the window mode and readout, finding 25). The line stays below 0.9 V
even when the sampling capacitor comes back from vdd, so the NMOS alone passes it.

The microcontroller reads a channel by driving the other channel's oe low and this one's high,
waiting 2 us, and sampling out for 2 us with its 5 pF capacitor through 1 kohm. Two channels
must never be enabled at once.

| Figure, from the run above | tt | ss_cold | ff_hot |
|---|---|---|---|
| readout_sample: ten conversions at 100 kS/s, 2 us samples, capacitor precharged to 0 V and vdd in turn, spots on pixels 3 and 12, worst sample against the line before the first (limit 0.05 px) | 0.0149 px | 0.0113 px | 0.0201 px |
| shortest sample that holds the same 0.05 px (goal 1 us) | 0.58 us | 0.61 us | 0.60 us |
| readout_switch: two channels on one line, spots on pixels 3 and 14 at 10 and 1 nA, line and each vC 2 us after oe moves either way (limit 0.05 px) | 0.0052 px | 0.0043 px | 0.0062 px |
| peak of the newly enabled channel's vC in the switch, back within the band in under 1 us | 1.32 px | 1.20 px | 1.41 px |
| buffer_settle: the buffer alone, kick from 0 V and vdd at inputs of 0.25 and 0.475 V, settled within 0.75 mV (limit 2 us) | 0.69 us | 0.71 us | 0.75 us |
| noise at out, 1 Hz to 1 MHz, spot on pixels 8 and 9 at 10 nA | 0.0086 px rms | 0.0083 px rms | 0.0091 px rms |
| supply to out at 1 kHz and at 100 kHz, uniform 10 nA | 0.0064 and 0.46 px/V | 0.0074 and 0.49 px/V | 0.0085 and 0.50 px/V |

The enabled channel's vC jumps by 1.2 to 1.4 px for some tens of nanoseconds when the line's
charge reaches drv, and is back within the band in under 1 us, so the row reads the settled
line and vC at 2 us. Between the sampling kicks, the 5 pF that comes back from vdd sets the
sample time, and a least-size pass device left 1.005 us at ss_cold
(`doc/failures/buffer-pass-device-sample-time.md`). The buffer's drawn cell is 54.7 um by
71.4 um, and `signoff/buffer.toml` holds it alone with its row and a planted layout fault.

## Model

`model/icentra.va` is a Verilog-A model of the whole channel that OpenVAF compiles. Each pixel's
current passes a TIA pole that follows the current and is copied with the fitted ratio, and it
reaches its pair only while its enable is high (a tanh of V(en) about vdd/2, fully on above
0.7·vdd and fully off below 0.3·vdd). Each
pair's split is tanh of a fifth-order polynomial in vC minus its tap, whose coefficients are
polynomials in the log of the tail current plus a term in the tap. The summer adds a fitted
ratio and offset, the DAC adds (code - 16) units of the summer's current, and vC integrates
the net current on its fitted capacitance, so the bandwidth follows the lit pairs' gm.

The model bench (`icentra/model_bench.py`, the `model` command bench of
`signoff/icentra.toml`) fits the parameters at each corner from the netlist that signoff gives
it:

- the pairs through the core's ports, one tail at a time at 4, 13, 40, 120 and 360 nA, ndiode
  held at the summer's level for half that current, vcd joined to vc, vc swept 15 px either
  side of the tap in one-pixel steps;
- the summer's ratio from the same ports with every tail dark, against vC and the diode
  current, and its diode pole with ndiode driven by a current;
- the capacitance at vc with one pair lit, the ladder's resistance, the DAC unit from the DAC
  cell, and the copy ratio and pole from one TIA with its bias.
- the output buffer from its own cell with its bias branch: offset, gain and a second-order
  term, output resistance, the pass device's resistance, the pole with the line's 10 pF and the
  slew rate. In the model, out follows vC through a current-limited stage on drv and the pass
  switch under oe (0.15 to 0.62 mV of offset, 5.9 to 6.1 kohm and 1.2 to 1.8 kohm, a pole near
  2.5 MHz and 2.1 to 2.2 V/us over the corners of the run above).

It then runs the two-spot bench on the compiled model and on the transistors and prints the
largest gap between the two error curves (`model_agreement`). Project rows hold the model's
own figures, so that a slip in a fitted block fails a row even where the refitted model
follows it: the fitted copy ratio within 5 % of 4 (from `model_copy`, which runs the model
bench's TIA fit alone, so that the row and its fault need no whole fit), the summer ratio
within 5 % of 1, and the
model's worst two-spot error over separations up to 8 px and ratios from 1/9 to 9 at most
0.5 px. `make records` runs the longer records on the model (`doc/records/`), with transistor
points beside them: two spots at every separation and ratio (on transistors at tt for chosen
cases, and at ss_cold, the two-spot row's worst corner, for every separation from 1 to 15 px
with the window off, where the transistors read 0.526 px at 13 px and 0.841 px at 15 px),
every trim code read at out, bandwidth against light, and the window's rejection of a 90 nA stray spot at every pixel outside windows of 3 to
11 pixels. With the pairs fitted over 15 px either side of their tap, the model follows the transistor points
within 0.016 px at every separation from 1 to 15 px at tt (0.0155 px at 15 px, where the old fit
over 8 px overstated the error by up to 0.107 px). Its bandwidth reads up to 9 % above the
transistors from 1 to 100 nA, and a stray spot outside any window does not move its reading at the
record's four decimals, because a shut pixel adds nothing in the model (`doc/records`, made by `make records` from the
model bench of the CI run above, with transistor points at tt on the drawn blocks).

## Layout

Every block is drawn by its own gdstk script in `layout/`, and the scripts share one MOS
drawing function (`layout/mos.py`). `layout/centroid.py` places the drawn blocks into one macro
of 798.8 um by 75.4 um (`doc/plots/channel_layout.png`, made by `make layout_plot`), and Magic
writes its LEF abstract (`build/layout/centroid.lef`), with each pin's direction and use set in
`layout/lef.tcl`. Every signal pin is labelled on metal at the macro's edge: ph1 to ph16 and en1
to en16 on metal3 at the top, trim0 to trim4, vb_first, vb_last, ibias, out and oe on metal3 at
the bottom, and vc on metal2 at the left. vdd and vss are 2.4 um metal4 straps along the whole
macro over the TIA row's rails, tied by via stacks to every TIA's rails, the bias, the buffer's
supply lines and the DAC's vss rail.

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
  and M4 is four 2 um fingers. The steering pair sits in a row of its own under the M6 drains'
  metal2 run, with M13's tail strip straight over the tail drop, and the enable's inverter at the
  cell's right end with its own substrate tie. en runs up to the cell's top edge on metal3 beside
  ph. The cell is 29.4 um tall.
- The bias sits at the end of the TIA row with its vref, ncas and nbias tracks in line with the
  rails. Each diode stands beside its copies, and the vref stack is drawn common-centroid.
- The output buffer sits between the bias and the DAC, with the core's ndiode and vc buses
  crossing it on metal4. Its input pair is eight fingers a side in an ABBAABBA row with a dummy
  at each end, in a well of its own beside the well follower M13. The mirror is interleaved
  below it, and the 32 tail fingers stand in two rows of sixteen in the vdd well.
- The DAC sits right of the summer on the core's ndiode and vc buses. Its 47 units and their
  dummy ring form a 9 by 9 array, every bit and the sixteen diode-side units placed
  symmetrically about the centre unit, with the five switches below.

Each drawn block has a configuration of its own with DRC, LVS and one row of its function. The
figures are from the clean-clone CI run above, and every configuration ends SIGNOFF PASS.

| Block | Configuration | Row | Worst | Area |
|---|---|---|---|---|
| TIA | `signoff/tia.toml` | loop phase margin, 1 to 100 nA (the specification's limit, 45 deg) | 81.3 deg at ss_cold, 1 nA | 975 um2 |
| bias | `signoff/bias.toml` | tail current given to a TIA, 1.6 to 2.6 uA | 2.11 to 2.19 uA | 876 um2 |
| buffer | `signoff/buffer.toml` | line settled within 0.75 mV after a sampling kick from 0 V and vdd, at most 2 us | 0.75 us at ff_hot | 3,901 um2 |
| DAC | `signoff/trim_dac.toml` | every code step within 0.5 LSB of one diode-side unit | 0.011 LSB at ss_cold | 6,041 um2 |
| core | `signoff/core.toml` | straddle on the core alone (the specification's limit, 0.3 px) | 0.0062 px at ff_hot | 14,349 um2 |
| channel | `signoff/channel.toml` | one 10 nA spot across the sixteen pixels on the whole extraction (0.3 px) | 0.0119 px at ff_hot | 60,213 um2 |

The top level's own wiring loads the models configuration's decks through
`benches/centroid_wires.spice`, which `make wires` writes from the extraction of the drawn
channel less each block's own extraction. It adds 15.5 fF to ndiode and 23.7 fF to vc, which
now run to the DAC across the buffer, 12.1 fF to nbias, 3.4 to 4.5 fF to pbuf, ncas and vref,
whose tracks run under the vss strap, and under 1 fF to each tail. The committed file comes from `make wires` in the working tree
before the CI run above, with every block as drawn there.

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
| `make window_tb` | the window register's self-checking testbench in Icarus, with its reset test |
| `make window_flow` | the window register through the kit's stock OpenROAD flow (sky130hd), slack at the slow and fast corners and the routed DRC count |
| `make window_rejection` | the channel with the register in the run (d_cosim and Icarus), a window written over the serial port at 20 MHz |
| `make gmid`, `make diffuser` | the gm/ID tables and the diffuser sweep |

The project needs ngspice, OpenVAF, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD
with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11 with pytest, gdstk, NumPy and
matplotlib, the SKY130 kit under `$PDK_ROOT`, and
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
| `rtl/` | the window register in SystemVerilog, its testbench and the testbench's script |
| `flow/` | the window register's configuration, constraints and script for the stock OpenROAD flow |
| `layout/` | the gdstk scripts of every block and of the channel, the shared MOS drawing function, the LEF script |
| `signoff/` | the models configuration of the channel, a configuration of each drawn block and of the whole drawn channel, exact copies of the locked limits, the pending list |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `tools/` | gm/ID sweep, diffuser sweep, layout picture, top-level wire loads, the model's records, the datasheet generator |
| `doc/` | datasheet, design review, crossing record, dark clamp note, failure notes, the model's records, plots |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
