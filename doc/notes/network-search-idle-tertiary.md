# Idle tertiary in the first value search

The first search of the network values found a flat band (0.49 dB) in which state 1 gave the higher output at every point but 2.7 GHz, and the two states differed by less than 0.1 dB. The tertiary then did no band switching.

## Cause

With Q = 12 windings and a 35-ohm load, one fixed network already covers 1.7 to 2.7 GHz within about 0.5 dB, and the cost function rewarded only ripple and power. Nothing asked state 0 to lead the high band.

## Fix

The search cost now asks state 1 to lead at 1.7 and 1.9 GHz and state 0 at 2.5 and 2.7 GHz, and keeps 2.2 GHz within 0.3 dB of the best output of state 1. With the final values, state 0 leads at 2.7 GHz by 0.44 dB and state 1 leads at 1.7 GHz by 0.10 dB. Note that state 0 alone would give 0.34 dB of ripple, so the switch mainly guards the high band against state 1.
