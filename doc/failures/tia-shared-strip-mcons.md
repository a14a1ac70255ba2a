# Shared tail strip without metal1 over its lower contacts

## What failed

The first drawn TIA failed DRC at the strip that M7 and M8 share (the nt net): 5 errors of m1.4
(mcon not enclosed by metal1) in the kit's KLayout deck and 21 of met1.4 in Magic's full rules.

## Cause

`mos()` runs each strip's metal1 column from its far contact to the strip's track. The shared
strip has no track of its own, and it was given the row's centre line as one, so the column
covered only the upper half of its contacts.

## Fix

The shared strip's column now ends at a via pad 0.3 um above the lower edge of the diffusion
(`nt_y` in `layout/tia.py`), below its lowest contact. Both decks report no violation.
