# ngspice notes inside echoed figures

## What failed

The model's worst two-spot error read 0.667 px at pixels 13 and 15, where its neighbours read
under 0.1 px. The log line was `case_248 = 0.44Note: Starting dynamic gmin stepping` with the
remaining digits two lines further down.

## Cause

ngspice writes its notes to stderr without buffering and its echoes to stdout through a
buffer. With both in one file a note can land inside an echoed number, which then parses as
a shorter number.

## Fix

The model bench sends stdout and stderr to separate files (`NAME.log` and `NAME.notes`), reads
figures from stdout only and looks for errors in both.
