# DAC plan row with one track too many

## What failed

The first planted fault for the DAC moved one bit 1 unit of the centre row onto bit 2. LVS
caught it, but netgen reported a short between ndiode and a drain net instead of a count of
units, because the drawing itself had gone wrong.

## Cause

Each plan row gets a metal2 track for ndiode and one for every bit present in it, at a fixed
row pitch of 4.8 um that holds four. With bit 2 added, the centre row needed five, and the via
of the top track landed on the metal1 columns of the row above, which sit at the same x.

## Fix

`layout/trim_dac.py` now stops with an error when a row needs more tracks than the pitch holds,
so a plan change can't short rows silently. The planted fault moves a bit 3 unit of the first
plan row onto bit 4 instead, which keeps that row's three tracks, and LVS reports it as a size
difference of exactly one unit (bit 4 at 7.14 um wide against 6.72 um).
