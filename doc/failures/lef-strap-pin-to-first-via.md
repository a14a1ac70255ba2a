# Supply pins cut short in the abstract

## What failed

With the vdd and vss straps drawn on metal4 and labelled with a text label (71/5), the LEF
that Magic wrote gave each supply pin one rectangle from the macro's left edge to 3.26 um,
where the first via3 of the first TIA's supply tap sits. The other 795 um of each strap
went under the obstructions.

## Cause

Magic grows a point label into the metal it touches, and the search stops at the first
contact on that metal. The old met2 stubs were cut the same way, at the start of the TIA
row's rail.

## Fix

Each strap is drawn a second time on the metal4 pin layer (71/16) and labelled there. Magic
reads a label on the pin layer as a port whose area is the whole pin shape, so the PORT of
vdd and vss now spans the macro. Those two labels are ports once read, so `layout/lef.tcl`
sets only their class and use and makes ports of the other labels. The channel's LEF check
passes.
