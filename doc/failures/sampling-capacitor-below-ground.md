# Readout traces refused below ground

## What failed

The first run of the readout sample bench at tt gave no figures. The post script stopped at the
pixel 3 trace with the ADC capacitor at -1.7 nV, outside the sane range of 0 to 2 V that the
other post scripts apply to vC.

## Cause

Between samples the capacitor is precharged to 0 V through a 1 ohm switch, and ngspice leaves
it a few nanovolts below ground. The range was right for vC, which never comes near 0 V, and
wrong for a node that is driven to the rail.

## Fix

The readout post script accepts voltages from -0.05 V. A trace with a broken point still fails,
because a run that goes wrong lands far outside that margin, and the tests hold a 2.5 V point
to the same error.
