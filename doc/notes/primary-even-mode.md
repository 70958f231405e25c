# Drain kick in the first cycle after a code step

A full-code run at ff_hot, started from its DC operating point with the clock beginning at t = 0, lifted d_p to 5.6 V in its first carrier cycle, against 4.4 V in steady state, and the stress bench printed an hv peak above 5 V.

## Cause

The primary halves were coupled with kpp = 0.1, so a half saw nearly its whole inductance in even mode. With the drain capacitance this made an even-mode resonance near 2.3 GHz, inside the band. Starting the cells at full code, as a code step also does, puts a common-mode current step into the centre tap, which rang that resonance, and only the winding loss damped it.

## Fix

The primary is modelled as stacked, strongly coupled halves (kpp = 0.8, half inductance 0.80 nH, so the whole winding stays at 2.88 nH). The even-mode inductance of a half is now 0.2 x lp and the even-mode resonance sits near 7 GHz. The first-cycle peak at ff_hot fell to 4.4 V and the steady peak to 4.2 V. The winding resistance of each half now carries its share of the whole winding's inductance, so the whole primary and the whole tertiary have Q = 12, where before they had 13.2.
