# Centroid loop gain broken at the summer's output

## What failed

The first vc_loop bench broke the loop between the summer's output device and vC. Its loop
gain stayed between -2.3 and -3.7 dB from DC upward at every corner and light level, so no
phase margin existed.

## Cause

Each pair's vC-side input is diode-connected, so half of the feedback flows through MB into vC
and never crosses a break at the summer. The mirror's share alone cannot exceed unity.

## Fix

The pair and the core bring the vC-side drains out on their own pin (vcd), which the top level
joins to vc. The bench breaks the loop at the pairs' vc gates with Tian's double injection, and
the whole loop, MB included, crosses the break. The margin is 74 to 88 degrees (signoff run on
the schematic). tests/test_vc_loop_netlist.py holds the bench's netlist to the top level.
