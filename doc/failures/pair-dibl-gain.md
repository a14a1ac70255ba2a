# Gain compression from the pair inputs' DIBL

## What failed

With pair inputs of 10/0.5, one 1 nA spot read 15.56 on pixel 16 at ff_hot (dim_scan), a gain
of 0.97, and 0.44 px from its pixel. At 10 nA the scan's fitted slope was 0.981.

## Cause

MA's drain sits on the summer's diode (near 0.18 V at 1 nA and ff_hot), while MB's drain is vC
itself. As vC climbs from 0.25 V to 0.475 V, MA's source-drain voltage grows against MB's, and
drain-induced barrier lowering at L = 0.5 um lets MA win, so the balance point falls short of
the tap. With the core on ideal tail currents, the gain was 0.981 at L = 0.5 um, 0.988 at 1 um
and 0.991 at 2 um.

## Fix

The inputs are 20/1 (same W/L, 1.3 mV sigma), which roughly halves the error and costs some
bandwidth through the larger gates on vC. The dim spot also needed longer steps: at 800 us a step the loop
had not settled, which added 0.15 px at ff_hot. dim_scan now steps every 2 ms.
