# Crossing corners

The three sign-off corners move process, supply, temperature and passives together. The slow
corner (ss_cold) is cold at 1.71 V with high resistors and capacitors, and the fast one
(ff_hot) is hot at 1.89 V with low ones. The specification allows 1.71 V to 1.89 V, 0 C to
70 C and every process corner, so a block could be worst where these extremes cross. Before we
count the corners as closed, we run each block's shortest bench once at four crossings. Each
crossing keeps one sign-off corner and moves either its supply or its passives to the other end
of the range.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low_vdd | ff | 1.71 V | 70 C | low |
| ss_cold_high_vdd | ss | 1.89 V | 0 C | high |
| ss_cold_passives_low | ss | 1.71 V | 0 C | low |
| ff_hot_passives_high | ff | 1.89 V | 70 C | high |

The corners are defined in `crossings/crossings.toml`, which includes the project's sign-off
configuration and adds them. It is kept out of `signoff/` because CI runs every configuration
there in full, and these runs are not part of CI.

## Running

`make crossings` runs one `signoff sim` a bench on the schematics, with all four corners in
the same call, and up to three benches at a time on one core each. The benches are:

- `tia_loop` at 1 nA and 100 nA of photocurrent
- `vc_loop` under uniform light of 1 nA and 100 nA a pixel
- `two_spot`, `dim_scan` and `bandwidth`, with the light that their rows set
- `trim`, the trim search and held code on two mismatch samples

The trim bench runs two samples because `signoff sim` accepts `--samples 0` or two and more,
never one. They are the first two of the fixed-seed draw. Each bench's output goes to
`build/crossings/BENCH.log`, and the whole run is printed and kept in
`build/crossings/crossings.txt`. The target fails if any call exits non-zero, which
`signoff sim` does on a missed row as well as on an error.

## Results

All figures below are from `make crossings` (signoff sim on the schematic) of
Sun Dec 20 22:14 UTC 2026, with the core as one cell. Two earlier runs that day (22:00 and
22:08), made before the core became one cell, printed the same figures. Every row was met at
every crossing, and no run failed.

| Figure | Row | Limit | ff_hot_low_vdd | ss_cold_high_vdd | ss_cold_passives_low | ff_hot_passives_high | Status |
|---|---|---|---|---|---|---|---|
| TIA phase margin, 1 nA (deg) | tia_phase_margin | at least 45 | 83.49 | 82.43 | 82.49 | 83.46 | met |
| TIA phase margin, 100 nA (deg) | tia_phase_margin | at least 45 | 82.08 | 80.60 | 80.70 | 81.99 | met |
| Centroid loop phase margin, 1 nA (deg) | centroid_loop_phase_margin | at least 45 | 83.67 | 85.73 | 85.75 | 83.65 | met |
| Centroid loop phase margin, 100 nA (deg) | centroid_loop_phase_margin | at least 45 | 69.97 | 70.34 | 71.30 | 69.03 | met |
| Two-spot worst error (px) | two_spot_error | at most 0.5 | 0.0759 | 0.1421 | 0.1448 | 0.0740 | met |
| Dim spot worst error (px) | dim_spot_position | at most 0.5 | 0.2574 | 0.1846 | 0.1795 | 0.2633 | met |
| Bandwidth, 11.6 nA with 3.1 nA (kHz) | bandwidth | at least 20 | 69.75 | 73.27 | 73.13 | 69.92 | met |
| Bandwidth, 11.6 nA with 3.1 nA (kHz) | bandwidth_stretch | at least 50 | 69.75 | 73.27 | 73.13 | 69.92 | met (stretch) |
| Bandwidth, 2.2 nA with 2.0 nA (kHz) | bandwidth_low_light | at least 8.6 | 14.24 | 15.46 | 15.45 | 14.27 | met |
| Residual after trim, sample 1 (px) | trimmed_offset | within ±0.06 | 0.0025 | 0.0025 | 0.0025 | 0.0025 | met |
| Residual after trim, sample 2 (px) | trimmed_offset | within ±0.06 | −0.0137 | −0.0137 | −0.0137 | −0.0137 | met |
| Held-code offset, sample 1 (px) | held_trim_offset | within ±0.3 | −0.1156 | 0.0593 | 0.0581 | −0.1153 | met |
| Held-code offset, sample 2 (px) | held_trim_offset | within ±0.3 | −0.0964 | −0.0528 | −0.0532 | −0.0961 | met |
| Untrimmed offset, mean ± 3 sigma of 2 samples (px) | untrimmed_offset | within ±0.5 | −0.178 to 0.252 | −0.178 to 0.252 | −0.178 to 0.252 | −0.178 to 0.252 | met (stretch) |

The held-code figure is the largest of the three lights (1, 10 and 100 nA uniform) on that
sample. The trim is searched at typical by design, so the residual and the untrimmed offset are
the same at every corner and only the held code sees the crossing. The untrimmed figure from two
samples says little and is listed only because the row is printed.

## Against the sign-off corners

To see whether ss_cold and ff_hot still bound the channel, we ran the same benches at those two
corners by hand (`signoff sim crossings/crossings.toml BENCH --corner ss_cold,ff_hot
--schematic` with the same options, Sun Dec 20 22:19 UTC 2026, on the same tree as the run
above).

| Row | Worst at the crossings | Where | Worst at ss_cold and ff_hot | Where |
|---|---|---|---|---|
| tia_phase_margin | 80.60 deg | ss_cold_high_vdd, 100 nA | 80.70 deg | ss_cold, 100 nA |
| centroid_loop_phase_margin | 69.03 deg | ff_hot_passives_high, 100 nA | 69.95 deg | ff_hot, 100 nA |
| two_spot_error | 0.1448 px | ss_cold_passives_low | 0.1426 px | ss_cold |
| dim_spot_position | 0.2633 px | ff_hot_passives_high | 0.2674 px | ff_hot |
| bandwidth | 69.75 kHz | ff_hot_low_vdd | 69.91 kHz | ff_hot |
| bandwidth_low_light | 14.24 kHz | ff_hot_low_vdd | 14.27 kHz | ff_hot |
| held_trim_offset | −0.1156 px | ff_hot_low_vdd, sample 1 | −0.1153 px | ff_hot, sample 1 |

The crossings give a new worst case for six of the seven rows, but by at most 0.9 degree,
0.002 px and 0.16 kHz. Every row keeps at least 24 degrees, 0.18 px and 5.6 kHz of margin. We
read this as follows:

- The supply barely matters. Both loops run on currents set by the photocurrent and the 1 uA
  bias, not on vdd. Moving the supply across its range shifts a phase margin by 0.11 degree,
  the bandwidth by 0.16 kHz and a position error by 0.01 px at most.
- The ladder is the only kit passive in the channel. The bench loads and photodiode
  capacitances are ideal, and bias and tia contain no resistor or capacitor, so the TIA
  figures at ss_cold_passives_low equal those at ss_cold. The ladder taps are set by ratio, so
  positions move by under 0.005 px. The largest shift is the centroid loop margin at 100 nA,
  which loses 0.9 degree with high resistors (ff_hot_passives_high) and gains 0.9 degree with
  low ones (ss_cold_passives_low). We did not look further into how the ladder enters the loop.

## Not covered

These are single runs on the schematics, not a sign-off. The following were not run at the
crossings: the scan, straddle, supply and vc_load benches, the TIA at 3, 10 and 30 nA, the
centroid loop at 10 nA, the trim bench beyond two samples, the tt process at the supply and
temperature extremes, and any extracted layout.
