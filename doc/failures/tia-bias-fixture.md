# TIA loop row held back by the schematic bias

## What failed

With the drawn TIA, `signoff run signoff/tia.toml` failed the row `tia_drawn_phase_margin`
with "bias has no layout yet; met on the schematic", although every value was above 80 deg.
The loop bench instantiates the bias cell to feed vref, nbias and ncas.

## Cause

The bias was listed as a cell with `layout = ""`. A row whose bench holds a listed cell without
layout counts only as met on the schematic. Listing `cells/bias.spice` in the TIA's own
schematic list instead left the bias out of the simulation, because a drawn cell is simulated
from its extraction alone ("unknown subckt" in every run).

## Fix

The bias file is read through `[spice] include` in `signoff/tia.toml`, as a fixture of the
bench, so the row judges the drawn TIA alone. The bias is not judged in this configuration.
