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

We first tied the pair's well to cs, which left 15 fF at tt and 51 fF at ff_hot and brought the
schematic bandwidth at ff_hot back to 68.4 kHz. That cost the sampling kick: when the capacitor
comes back from vdd the feedback side turns off, cs rises, and with the well on cs the whole
gate coupled that step onto vC (22 mV peaks in a scratch deck with vC held by 2.35 Mohm and
2.1 pF, as under a 10 nA spot, and 1.05 mV left at the end of a 2 us sample). A pass device of
about 5 kohm (0.42/0.65) slowed the kick enough for the sample, but then the buffer alone took
2.07 us at tt and 2.36 us at ss_cold to settle (buffer_settle, limit 2 us), and readout_sample
missed at ss_cold (0.070 px).

The well now has a follower of its own (M13, one pair finger from vC to the well, with a 1 uA
source), so it follows vC but not the kicks on cs. The input capacitance is 14 fF at ff_hot, the
pass device is back to least size, and the drawn channel's bandwidth at ff_hot is 53.5 kHz
against 54.1 kHz before the buffer (signoff sim bandwidth on the extractions).
