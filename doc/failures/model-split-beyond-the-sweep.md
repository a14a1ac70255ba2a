# Model two-spot error beyond 8 px

## What failed

With the pairs fitted over 8 px either side of the tap, the model missed the transistors'
two-spot error by 0.022 px at 10 px of separation, 0.054 px at 12 px and 0.105 px at 15 px.
Both came from the schematic model bench run at tt, the transistor
points being those of `tools/model_records.py`.

## Cause

At wide separations the reading lies up to 14 px from the fainter spot's tap. Beyond the fitted
sweep the model continued the split's atanh with its slope at the tap, while the transistor
pair keeps 0.2 to 1.6 % of its tail on the far side even 15 px out.

## Fix

The pairs are swept 15 px either side of the tap, in one-pixel steps so that the pair deck
takes no longer than before (half-pixel steps gave the same figures). The fifth-order split
then holds every separation within 0.017 px of the transistors at tt, ss_cold and ff_hot. The
fit refuses a split that turns back anywhere in twice its sweep, because a pair would then have
a second equilibrium.
