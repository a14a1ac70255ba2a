# Steering pair and gmin in dark tails

## What failed

The first whole run with the pixel enable in every TIA read the dim spot's worst distance from
the lit pixel (`dim_spot_position`) at 0.335 px at ff_hot, against 0.271 px before. The row's
bound is 0.5 px, so it still held. A scan of one 1 nA spot on the schematics at ff_hot showed the
ends pulled toward the middle, pixel 1 read at 1.169 px against 1.099 px and pixel 16 at 15.650
px against 15.715 px.

## Cause

A dark pixel's tail carries whatever leaks into it, and that current pulls a dim spot toward the
middle of the array. A probe deck holding one dark TIA's tail at 1.0 V at ff_hot read 11.2 pA
into the tail with the enable and 8.2 pA without it. The extra 3 pA does not change with the
width or length of M13 and M14. It is ngspice's gmin (1 pS) across the junctions of M13 (two)
and M14 (one) to their well at vdd, each about 0.9 V reverse biased. With `gmin=1e-15` the same
probe read 2.89 pA and 2.56 pA, so the kit's own junction leakage of the three devices adds only
0.33 pA.

## Fix

None in the circuit. The added current is the simulator's artificial conductance, most of the
8.2 pA that a dark tail already carried is gmin too, and the row keeps 0.17 px of margin. The
configuration keeps ngspice's default gmin, because the operating point with dark pixels is the
hardest to converge and every other row was signed off with it.
