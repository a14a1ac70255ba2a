# Via spacing where two bias columns meet

## What failed

With the PMOS row centred over the NMOS row, the kit's KLayout deck reported one via.2
error (via spacing under 0.17 um) at (19.835, 7.555) on the nbias track.

## Cause

The drain column of xmpn comes down to the nbias track and the drain column of xmn1 comes
up to it. Centring left the two columns a fraction of a micron apart, so their vias nearly
touched.

## Fix

The PMOS row is now placed from xmn1's drain, so that xmpn's drain column lands exactly on
it and both use one via. Both decks report no violation.
