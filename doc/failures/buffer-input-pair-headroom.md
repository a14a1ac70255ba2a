# Buffer input pair out of headroom

## What failed

The first cut of the buffer had a standard PMOS input pair (2 x 4/5 a side) on a 16 uA tail. At
vC = 0.36 V its common source sat at 1.72 V on the typical models, 80 mV under vdd, so the tail
was in triode and carried 13.6 uA instead of 16 uA.

## Cause

At a microampere a finger the standard PMOS needs 1.1 to 1.2 V of VSG (1.18 V at 1 uA, W/L 2,
gate at 0.475 V, ss_cold), so with vC at the top of the ladder the common source reaches 1.67 V
and leaves nothing for the tail at 1.71 V. A wider device only takes 50 to 80 mV off that.

## Fix

The pair uses the low-Vt PMOS, whose VSG is 0.73 to 0.82 V in the same case, so the common source
stays at or below 1.1 V at ss_cold. It has a larger threshold mismatch (8.4 mV um against 5.7 for
the standard device at 8/8), which the next note deals with.
