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

`make crossings` runs one `signoff sim` a bench with all four corners in the same call, and up
to three benches at a time on one core each. Every block is simulated from its extraction, as in
the sign-off run. The benches are:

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

All figures below are from `make crossings` of Mon Dec 21 03:13 UTC 2026, on the channel as
drawn (bias, TIAs, core and DAC from their extractions, the top level's wire loads from the
drawn channel), with the dark clamp in every TIA. Every row was met at every crossing, and no
run failed. The run took 7 min 41 s.

| Figure | Row | Limit | ff_hot_low_vdd | ss_cold_high_vdd | ss_cold_passives_low | ff_hot_passives_high | Status |
|---|---|---|---|---|---|---|---|
| TIA phase margin, 1 nA (deg) | tia_phase_margin | at least 45 | 84.95 | 81.19 | 81.34 | 84.91 | met |
| TIA phase margin, 100 nA (deg) | tia_phase_margin | at least 45 | 86.85 | 86.08 | 86.24 | 86.71 | met |
| Centroid loop phase margin, 1 nA (deg) | centroid_loop_phase_margin | at least 45 | 85.92 | 88.00 | 88.01 | 85.91 | met |
| Centroid loop phase margin, 100 nA (deg) | centroid_loop_phase_margin | at least 45 | 73.06 | 73.56 | 74.42 | 72.22 | met |
| Two-spot worst error (px) | two_spot_error | at most 0.5 | 0.0813 | 0.1487 | 0.1515 | 0.0793 | met |
| Dim spot worst error (px) | dim_spot_position | at most 0.5 | 0.2708 | 0.1899 | 0.1942 | 0.2669 | met |
| Bandwidth, 11.6 nA with 3.1 nA (kHz) | bandwidth | at least 20 | 54.05 | 55.53 | 55.48 | 54.09 | met |
| Bandwidth, 11.6 nA with 3.1 nA (kHz) | bandwidth_stretch | at least 50 | 54.05 | 55.53 | 55.48 | 54.09 | met (stretch) |
| Bandwidth, 2.2 nA with 2.0 nA (kHz) | bandwidth_low_light | at least 8.6 | 11.25 | 12.11 | 12.11 | 11.25 | met |
| Residual after trim, sample 1 (px) | trimmed_offset | within ±0.06 | −0.0198 | −0.0198 | −0.0198 | −0.0198 | met |
| Residual after trim, sample 2 (px) | trimmed_offset | within ±0.06 | 0.0171 | 0.0171 | 0.0171 | 0.0171 | met |
| Held-code offset, sample 1 (px) | held_trim_offset | within ±0.3 | −0.1258 | −0.0561 | −0.0566 | −0.1254 | met |
| Held-code offset, sample 2 (px) | held_trim_offset | within ±0.3 | −0.0790 | 0.0877 | 0.0863 | −0.0787 | met |
| Untrimmed offset, mean ± 3 sigma of 2 samples (px) | untrimmed_offset | within ±0.5 | −0.246 to 0.345 | −0.246 to 0.345 | −0.246 to 0.345 | −0.246 to 0.345 | met (stretch) |
| Centred spot at the held code, mean ± 3 sigma of 2 samples (px) | centred_spot_offset | within ±0.3 | −0.148 to 0.020 | −0.067 to 0.067 | −0.067 to 0.067 | −0.148 to 0.020 | met (stretch) |

The held-code figure is the largest of the three lights (1, 10 and 100 nA uniform) on that
sample. The trim is searched at typical by design, so the residual and the untrimmed offset are
the same at every corner and only the held code sees the crossing. The untrimmed and centred
figures from two samples say little and are listed only because the rows are printed.

## Against the sign-off corners

To see whether ss_cold and ff_hot still bound the channel, we set the crossings against the
same benches at those two corners from `signoff sim signoff/icentra.toml` on the same drawn
blocks (Mon Dec 21 02:58 UTC 2026).

| Row | Worst at the crossings | Where | Worst at ss_cold and ff_hot | Where |
|---|---|---|---|---|
| tia_phase_margin | 81.19 deg | ss_cold_high_vdd, 1 nA | 81.34 deg | ss_cold, 1 nA |
| centroid_loop_phase_margin | 72.22 deg | ff_hot_passives_high, 100 nA | 73.04 deg | ff_hot, 100 nA |
| two_spot_error | 0.1515 px | ss_cold_passives_low | 0.1493 px | ss_cold |
| dim_spot_position | 0.2708 px | ff_hot_low_vdd | 0.2711 px | ff_hot |
| bandwidth | 54.05 kHz | ff_hot_low_vdd | 54.08 kHz | ff_hot |
| bandwidth_low_light | 11.25 kHz | ff_hot_low_vdd | 11.25 kHz | ff_hot |

The crossings give a new worst case for five of the six rows, by at most 0.8 degree, 0.003 px
and 0.03 kHz, and every row keeps at least 27 degrees, 0.23 px and 2.6 kHz of margin. The
reading of the earlier run on the schematics still holds:

- The supply barely matters. Both loops run on currents set by the photocurrent and the 1 uA
  bias, not on vdd. Moving the supply across its range shifts a phase margin by under 0.15
  degree, the bandwidth by 0.05 kHz and a position error by 0.001 px at most.
- The drawn blocks add wiring capacitance that follows the cap corner, and the ladder is the
  only kit resistor. The TIA figures at ss_cold_passives_low equal those at ss_cold to the
  last digit. The largest shift is again the centroid loop margin at 100 nA, which loses
  0.8 degree with high passives (ff_hot_passives_high) and gains 0.8 degree with low ones
  (ss_cold_passives_low).

The previous record of these crossings, made on the schematics before the dark clamp, read the
TIA's margin at 80.6 to 83.5 degrees. With the clamp and the drawn TIA it reads 81.2 to 86.8
degrees here.

## Not covered

These are single runs, not a sign-off. The following were not run at the crossings: the scan,
straddle, supply and vc_load benches, the TIA at 3, 10 and 30 nA, the centroid loop at 10 nA,
the trim bench beyond two samples, the model, the large-signal benches, and the tt process at
the supply and temperature extremes.
