# Model's follower node singular at the first operating point

## What failed

With the buffer's second-order transfer in the model, the model bench stopped at tt, ss_cold
and ff_hot on the two-spot deck of the compiled model, whose notes held "Warning: singular
matrix: check node n.xdut.nchannel#drv". ngspice went on through gmin stepping and found the
operating point, but the bench counts any singular matrix as a failed run. The same deck with
the model of one change earlier (a straight-line transfer) gave no warning.

## Cause

drv is held only by the follower's tanh stage and by the pass switch to out, and out carries
nothing but the line's capacitor at DC. Where the tanh stage's slope rounds to zero, drv has no
conductance left to any fixed node. We did not trace which iteration of the operating point
reached that state.

## Fix

drv gets 1 nS to the follower's target beside the tanh stage, under 0.001 % of the stage's own
conductance, so the buffer's figures do not move. The two-spot deck of the model then starts
without the warning.
