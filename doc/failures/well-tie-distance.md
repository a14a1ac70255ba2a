# Well tie out of reach of the pair's diffusion

## What failed

In the same trial with 12.25 um diffusers, Magic's full rules gave 241 errors of LU.3 (P
diffusion more than 15 um from an N tap).

## Cause

The n-tap sat above the metal2 tracks, already 14.4 um from the bottom of the row with the
7.5 um diffusers, so any taller device pushed the far end past 15 um.

## Fix

The n-tap now sits just above the top gate strap, with contacts only where the tail columns
cross it. Diffusers up to about 13 um stay within the rule.
