# Window testbench missed its own reset

## What failed

The first run of the window testbench reported every enable as unknown after reset, and the
first frames read back unknown bits.

## Cause

The testbench declared rst_n and cs_n with an initial value of 0 and 1. Icarus applies such
initial values before any process waits on an edge, so the register's `negedge rst_n` never
fired and its flip-flops stayed unknown. Hardware sees the level, so the register was right and
the stimulus was not.

## Fix

rst_n and cs_n are left unknown at time zero and driven from the initial block, so that the
fall of rst_n is an edge. The unknown count then went to 0. A register whose reset value is
removed still gives a count above 0.
