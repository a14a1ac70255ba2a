# CI time with the window mode

## What failed

The first clean-clone run of `.ci/run` with the window mode took 34 min 47 s on 8 cores, over
the 30 minutes that CI aims at. The channel's rows took 1211 s and its three planted faults
564 s, against 684 s and 250 s before.

## Cause

- The fault `tia_m6_three_units` is aimed at `model_copy_ratio`, whose figure came from the whole
  model bench. The faults check ran that bench on two cores, so the ff_hot corner started only
  after tt and ss_cold, and the check took 563 s for one fitted number.
- signoff queues the benches in the order of the rows, and the rows of this configuration come
  after the locked ones. The window flow was last, and ran alone on two cores for its last
  175 s.
- Each corner's trim search simulates the whole channel, which grew by four devices a TIA.

## Fix

- The model bench's TIA fit runs on its own as the command bench `model_copy`, with the same
  tail levels and the same fit, and `model_copy_ratio` reads its figure. The ss_cold copy ratio
  is 4.0055 from either bench, and the three corners take 35 s.
- The window logic's rows stand first among the configuration's own rows, so the flow starts
  while the trim search still runs.

The next clean-clone run took 22 min 4 s (`make test` 1,320 s), with the channel's rows at
987 s and its faults at 56 s.
