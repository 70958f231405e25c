# Typical supply power with the wider cascode

Doubling the cascode width for the slow corner raised the total supply power at tt from 384.5 mW to 442 mW (run A of doc/load_line.md), over the specification's 420 mW, and to 467 mW with the wider switch of run D.

## Cause

At tt the cells reach the knee, so the drain swing is set by VDDH and the drain load and the VDDH power by the output. Of the 85 mW of VDDL, 27 mW was the 38 local-rail bleeders, which drew current at every code, and most of the rest charged drivers sized for a 40-fold fanout chain ending in inverters as large as their gate load.

## Attempts

| Attempt | Change | Total at tt | VDDL at tt |
|---|---|---|---|
| 1 (run G) | bleeder switched off by the cell's enable | 467 mW | 64 mW |
| 2 (run J) | output inverter 28/22 um, NAND2 clock devices 10 um, clock taper scaled by 0.72 | 424 mW | 48 mW |
| 3 (run K) | cascode 17.6 um and a 38.4-ohm drain load | 413 mW | 48 mW |

## Outcome

Attempt 3 met 413 mW, but the switched bleeder lets an enabled cell's rail sit at VDDL until the first clock edge of a burst, and the lv gate then reached 1.333 V at ff_hot (doc/notes/lv-overstress-burst-start.md). With the wider cascode abandoned (doc/notes/slow-corner-knee-current.md), the first-cut drivers and always-on bleeders stay, and the typical supply power is that of the first cut.
