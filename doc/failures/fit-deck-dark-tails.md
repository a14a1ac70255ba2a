# Dark tails in the model's fit decks

## What failed

One point of a pair sweep read 143 times the tail current, and the summer sweep's first point
read 0.66 uA where its neighbours read 0.5 nA. The diode-pole deck settled at ndiode = 0.25 V
with 3 uA flowing out of vc, for 20 nA into the diode.

## Cause

A dark tail left open floats, and with 1 pA from a source it carries as much as ngspice's
default gmin leaks from it. The operating point then failed Newton, gmin and source stepping,
and the transient fallback landed on a false state. The DC sweeps started from that state.
With ndiode driven by a current the same fallback found a state with the pairs' wells near
ground.

## Fix

The core's fit decks run at gmin = 1e-15 with each dark tail at 1 pA, and the diode-pole deck
starts ndiode from the voltage that the summer sweep gives for its current (`.nodeset`). Every
operating point of the pair and summer decks now converges without a fallback.
