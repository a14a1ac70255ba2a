# Diffuser strength from the weak-inversion rule

## What failed

The first pair had inputs of 10/0.5 and diffusers of equal total strength (each 5/0.5), as the
weak-inversion analysis suggests. Solved from the pair's own transfer curves, the two-spot case
came out at +0.25 px at tt, ss_cold and ff_hot, five times the analysis' 0.05 px.

## Cause

The pfet_01v8 leaves weak inversion at a few nanoamperes per square. Its gm/ID is near 17 from
10 to 100 nA per square (tools/gmid.py), so the pair carrying 140 nA for the 70 nA spot has a
wider linear range than the pair carrying 20 to 180 nA for the stepped spot. The weighting of
the two spots is then no longer proportional to their currents, and strong degeneration makes
that worse.

## Fix

The strength is now chosen by tools/diffuser_sweep.py, which solves the two-spot case from the
pair's transfer curves at all three corners for a range of strengths. With the inputs at 20/1
the smallest worst error is 0.022 px at 1.5 times the input's strength (each diffuser 7.5/0.5).
The curves and errors are in doc/plots/pair_transfer.png.
