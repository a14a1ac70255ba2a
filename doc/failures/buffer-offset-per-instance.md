# Buffer offset did not fall with the input pair's area

## What failed

The buffer's offset over 60 fixed-seed mismatch samples at tt (scratch decks on the kit's
typical models) stayed near 2 mV sigma whatever the pair's size: 2.3 mV with 2 x 16/2 a side,
2.4 mV with 20 x 20/2, written as one instance with m. The untrimmed stretch row leaves the
buffer about 1.2 mV sigma.

## Cause

The kit draws one mismatch value an instance, whatever its m, so twenty fingers written as m = 20
have the mismatch of one. A pair of low-Vt diodes of 20/2 with m = 20 differed by 2.4 mV sigma,
the same as 16/2 with m = 4.

## Fix

Every finger of the pair and of the mirror is an instance of its own, as drawn, like M6 of the
TIA and the DAC's units. With eight 16/2 fingers a side the offset is 1.18 mV sigma and
0.17 mV mean (60 samples). The systematic part had been 4 to 5 mV, from the pair's drains
sitting at 0.8 V and at vC. A low-Vt NMOS mirror in weak inversion holds its node at 0.42 to
0.49 V, and M4 is 2.5 % wider than M3 for the rest.
