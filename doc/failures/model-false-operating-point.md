# False operating points of the model

## What failed

The first compiled model put vC at -6.7 V in the two-spot deck, and after a first repair at
52 kV. Single spots placed by `op` landed on their pixels, so the fitted split itself was right.

## Cause

The split's atanh is a fifth-order polynomial in vC minus the tap, fitted over 8 px either side.
Far outside that sweep the polynomial turns back, so a pair far below its tap gave its current
to the wrong side and a second equilibrium appeared. The summer's ratio had the same fault, with
a term in vC that went negative far above the ladder. The transient's first operating point
starts at vC = 0 with every copy at zero, where the node has no conductance at all, and gmin
stepping walked into those states.

## Fix

- Outside the fitted sweep the polynomial is continued by its slope at the tap, so each split
  is monotonic in vC everywhere.
- The summer's ratio and the DAC unit read vC and the diode current clamped to their fitted
  ranges.
- A 1e-6 linear term beside the tanh keeps a slope where the tanh rounds to one, and 1 pS from
  vC to mid-ladder keeps the node defined with every pixel dark. By hand estimate neither moves
  a result by more than 0.001 px, the larger being the floor's 0.1 pA under one 1 nA spot.
- `tests/test_model.py` checks that the split is monotonic far outside its sweep and that the
  compiled model puts one spot on its pixel.
