# TIA loop gain at the photodiode pin

## What failed

A double injection at the ph pin, between the cell and the photodiode model, returned a loop
gain of exactly zero on a scratch two-pole case whose true margin is 74.6 degrees.

## Cause

M1's gate and M5's drain both sit on ph inside the cell, so a source in series with the pin does
not break the loop. The current-injection result is exactly the inverse of the voltage one.

## Fix

tia_loop injects one current at ph and one at the first-stage output, reached by its
hierarchical name, and takes T = -Z12 Z21 / (Z11 Z22), which is exact for any impedance ratio.
It agrees within 0.01 degree with a Middlebrook injection at a split M1 gate in a scratch copy
of the cell. The bench fails if the node is renamed.
