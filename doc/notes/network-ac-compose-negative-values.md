# compose with negative values

The first run of the network AC deck printed `ripple_db = 0` although the points differed by 0.4 dB. Nothing in the log was marked as an error.

## Cause

`compose NAME values $a $b ...` parses its list as one expression. Values that begin with a minus sign, such as output power in dB, are then subtracted from the previous value, so the vector had one element.

## Fix

Put each value in parentheses (`compose p0 values ($pout_1700_0) ($pout_1900_0) ...`). Check the length of a composed vector whenever you change the list.
