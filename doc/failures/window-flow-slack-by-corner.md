# Window flow slack printed nothing

## What failed

The first slack script after the window register's flow stopped with `invalid command name
"sta::find_corner"`, and a second try with `report_worst_slack -corner` printed empty figures.

## Cause

The OpenSTA inside this OpenROAD calls its corners scenes. `sta::find_corner` is gone, and
`report_worst_slack` takes no corner, so it reported nothing that could be parsed.

## Fix

flow/window/slack.tcl takes each figure from `sta::worst_slack -corner NAME -max` (or `-min`),
which still accepts a corner. run.sh fails when any of the four figures is missing.
