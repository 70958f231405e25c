# Switch width units in the search script

A run of tools/network_search.py printed identical figures for both tertiary states.

## Cause

The switch on-resistance and capacitances were given per micrometre of width while the width was given in metres, so the switch conducted about 0.2 uS and the Ct halves floated in both states.

## Fix

The width is given in micrometres throughout the script. After the fix, its figures for the committed values agree with the AC deck to within 0.01 dB and 0.1 ohm.
