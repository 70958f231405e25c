# Passive efficiency at the top band edge

An early design met every figure at 2.2 GHz but printed `eff_min_pct = 64.7`, at 2.7 GHz in state 0.

## Cause

The winding resistance grows with frequency at a fixed Q, while the shunt Co lowers the series equivalent of the 50-ohm load. The secondary loss rises from 9% of the input power at 1.7 GHz to 19% at 2.7 GHz.

## Fix

The search cost now asks for 66.5% in the better state at every point, and the refined values give 65.4% at 2.7 GHz. A higher efficiency there would need a coupling above 0.78 or a smaller Co, which moves the 1.7 GHz load past 20 degrees.
