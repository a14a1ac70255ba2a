# Bias rail drawn in narrow fingers

## What failed

The first drawing of the bias split every PMOS of the rail into fingers 1 um wide (xmpd
and xmpn four each, xmpc two) and the input pair xmi0, xmp0 into two each, so that the
diode could sit in the middle of its copies on one island. LVS matched, but the extracted
bias gave a vref 55 mV lower than the schematic at typical (0.995 V against 1.050 V, bench
bias_tail, `signoff sim signoff/bias.toml bias_tail --corner tt`), and 50 to 60 mV lower at
ss_cold and ff_hot. The tail current moved by under 1 %.

## Cause

The models are binned by width, and a 1 um PMOS has a larger threshold than the 4 um
diode of the schematic. The diode's VSG fell from 1.115 V to 1.056 V, so xmpv (1/4) and
xmpc (2/2), which keep their own widths in the schematic, lost current: ncas fell by 33 mV
and vref by 55 mV. The schematic's currents into the cascode diode and the reference stack
depend on those width effects, so the layout has to keep them.

## Fix

Every rail device and the input pair are drawn as one finger of the schematic's width.
The diode xmpd sits between xmpn and xmpc, and the end dummies of the xmpn and xmpd island
are tied to their drains (nbias and pbias) with a local pad below the island. The extracted
bias now gives the schematic's figures at all three corners. The reference stack is still
drawn in 4 um fingers (xmv1 two, xmv0 four), which raises vref by 2.8 mV at typical.
