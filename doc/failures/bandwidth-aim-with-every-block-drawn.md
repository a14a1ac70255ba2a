# Bandwidth aim missed with every block drawn

## What failed

With every block simulated from its extraction, the bandwidth at ff_hot fell from 59.3 kHz
(core drawn, the other blocks on the schematic) to 54.1 kHz, under the 60 kHz that we aimed
for at ff_hot. The stretch of 50 kHz still holds at every corner.

## Cause

At ff_hot the summer's diode pole on ndiode sits close to the vC pole, so the bandwidth follows
ndiode's capacitance. Bandwidth runs at ff_hot with one block at a time put back on its
schematic (scratch configurations) gave 58.3 kHz with the DAC on the schematic and 54.4 kHz
with the TIA on the schematic, against 69.1 kHz with every block on the schematic. The drawn
DAC puts 294 fF of wiring on ndiode (its extraction), most of it the gate straps and ndiode
tracks along its seven unit rows, beside about 4 pF of gates. The core's buses had already cost
10 kHz.

## Fix

None in this change, and the stretch row holds with 8 % to spare. Redrawing the DAC with less
wiring on ndiode would bring back at most the 4 kHz above, still short of 60 kHz. The larger
share is the DAC's 47 unit gates themselves, which double the capacitance of the summer's
diode, so the aim needs a DAC unit or a summer of smaller area.
