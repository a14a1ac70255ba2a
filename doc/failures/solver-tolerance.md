# Solver tolerance and dark pixels

## What failed

At ngspice's default reltol, vC moved by 0.45 mV (0.03 px) between two netlists that are equal
at DC. At reltol = 1e-6 the operating point with dark pixels failed Newton, gmin and source
stepping, and the transient fallback left dark photodiode mirrors still conducting about 1 nA.
The bandwidth bench then read 35 kHz at ff_hot on one fallback and 48 kHz on another, from an
unsettled vC 0.37 px away from the converged one.

## Cause

A dark pixel's photodiode node carries femtoamperes at DC, and a relative tolerance of 1e-6 on
nanoampere branches is below the model's own numerical noise.

## Fix

Every simulation runs at reltol = 1e-5 (the [spice] options of the configuration and the trim
deck). The operating point with two lit and fourteen dark pixels then converges directly and
gives the same vC to seven digits as at 1e-4.
