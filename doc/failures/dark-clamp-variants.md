# Dark clamp variants that failed

## What failed

- A clamp alone from ph to vref held a dark ph, but the dark pixel then copied 9.5 pA at ff_hot,
  which moves a 1 nA spot at pixel 1 by about 1 px.
- The clamp devices drawn at exactly 0.42/20 gave a false operating point at ss_cold, with 75 nA
  through one clamp, vref 0.15 V high and 5.8 uA more supply current.

## Cause

With the clamp alone M5 stays in the loop, so the dark pixel copies the current that would put
a lit ph at the clamped level. The kit's nfet_01v8 at W 0.42 and L 20 fails to converge at
ss_cold even as a lone device.

## Fix

A leaker of a few nA into the first-stage output switches M4, M5 and M6 off once M2 carries less
than that, and the clamp only holds ph there. Both long NMOS devices are 0.5/20. The figures
with and without the clamp are in `doc/dark_clamp.md`.
