# Sample time goal missed with a least-size pass device

## What failed

With the buffer's pass device at 0.42/0.15, the clean-clone CI run on 8bb0ced read a shortest
sample time of 1.005 us at ss_cold (readout_sample, spot on pixel 12), against the goal of
1 us. tt and ff_hot read 0.80 and 0.75 us. signoff's goal check passed, because the stretch row
without a bound gives the goal its tt figure.

## Cause

The spot on pixel 12 puts the line near 0.42 V, and a sampling capacitor back from vdd lifts
it to about 0.85 V. There the NMOS pass device has under 0.9 V of gate drive at 1.71 V, and its
resistance at ss_cold set the line's last time constant.

## Fix

The pass device is 0.84/0.15. The whole channel on its extractions then reads 0.61 us at
ss_cold and 0.60 us at ff_hot, with readout_sample at 0.011 and 0.020 px (signoff sim
readout_sample on the drawn buffer). The wider device lets more of the kick into drv, but the
pair's well follower keeps that step off vC.
