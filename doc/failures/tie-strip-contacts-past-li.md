# Tie-strip contacts beyond their local interconnect

## What failed

The first drawn core had 34 errors in the kit's KLayout deck, rule ct.4 (mcon not covered by
li), all at the well ties of the pairs, 9.6 um above the row's centre line. Magic's full rules
passed it.

## Cause

The row of contacts along each tie strip was spread over the whole tap, while the local
interconnect under it was a short strip in the middle.

## Fix

The local interconnect now spans the whole tap (`tie_strip` in `layout/core.py`), and both
decks report no violation.
