# Model's buffer slewed slower than its own card

## What failed

The compiled model, run through the buffer's fit deck with buf_slew at 1.05 V/us, buf_r_out at
18 kohm and buf_pole at 0.85 MHz, read its own slew rate back as 0.92 V/us, 12 % low (the
compiled-model test of the model bench). The fit had been written for a 1 kohm pass device,
and the buffer's pass device had become a 5 kohm device.

## Cause

The fit turned the largest rate of the line after a 225 mV step into a drive current by
inverting the tanh stage with the whole step across it. In the model, as in the cell, the line's
current right after the step flows through the pass switch, and at 9 uA the 5 kohm switch takes
45 mV of the step. The tanh stage sees only the rest, so it needs more current than the fit gave
it.

## Fix

The fit takes the switch's drop, the line's current times r_pass, from the step before it
inverts the tanh stage. The model then reads back 1.00 V/us, 5 % under its card. At tt on the
drawn blocks its line moves at 0.878 V/us after either step, against 0.853 V/us rising and
0.923 V/us falling on the transistors (signoff sim signoff/icentra.toml model --corner tt).

The pass device has changed again since, so the fit no longer takes r_pass from the cell's
comment. It reads drv (xbuf.drv) beside out under the same load currents and takes r_pass as
the difference of their slopes, 3.24 kohm of the 11.08 kohm at tt on the schematic.
