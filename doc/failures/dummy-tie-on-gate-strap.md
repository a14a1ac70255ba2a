# Dummy gate ties touching the vc strap

## What failed

A trial of the layout script with wider diffusers (12.25 um) made LVS fail with all sixteen
tails joined to vc.

## Cause

Each end dummy's gate is tied to the tail by a poly pad just above its diffusion. With the
diffusers the tallest devices in the row, that pad reached the poly strap of the vc gates,
which runs through all sixteen pairs.

## Fix

The gate straps are placed 1.0 um beyond the tallest diffusion of any device
(`STRAP_TOP = EDGE + 1.0`), so the pads can't reach them for any size in the script.
