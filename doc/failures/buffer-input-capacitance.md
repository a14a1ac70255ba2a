# Buffer input pair on vC cost 14 % of the bandwidth

## What failed

With the input pair's well on vdd, the buffer put 350 fF on vC (AC at the input of the buffer
alone, tt, 1 kHz to 60 kHz), and the bandwidth at ff_hot on the schematics fell from 69.1 to
59.7 kHz (signoff sim bandwidth --schematic). On the drawn channel that scales to about 47 kHz,
under the stretch of 50 kHz.

## Cause

The pair runs in weak inversion, where most of the gate's charge faces the body. The follower
bootstraps the gate-to-source capacitance, but with the well on vdd the gate-to-body part of the
256 um2 of gate stays on vC.

## Fix

The pair sits in its own well tied to cs, which leaves 15 fF at tt and 51 fF at ff_hot, and the
schematic bandwidth at ff_hot is 68.4 kHz. The cost is in the sampling kick: with the well on
cs a feedback device that turns off lifts cs, and the whole gate then couples onto vC (22 mV
peaks in a scratch deck, 1.05 mV left at the end of a 2 us sample with a 1 kohm pass device). A
pass device of about 5 kohm (0.42/0.65) slows the kick into drv enough that the worst
end-of-sample error fell to 0.32 mV at tt, 0.35 mV at ss_cold and 0.55 mV at ff_hot in the same
deck (vC held by 2.35 Mohm and 2.1 pF, as under a 10 nA spot), and the line still settles within
the sample. A larger pass device lets the kick through, a smaller one leaves the line short at
ss_cold (1.5 mV at 0.42/0.8), so the margin to 0.75 mV is thin and the readout_sample row is
the judge.
