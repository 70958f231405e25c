# lv switch overstress at the start of a burst

With the 17.6 um cascode and the switched bleeders (run K of doc/load_line.md, drawn array extracted) the stress bench gave 1.399 V at ff_hot and -40 C and 1.359 V at 85 C on an lv switch, against the specification's 1.32 V. The first cut gives 1.275 V.

## Cause

A full-code transient at ff_hot from rest was run with the switch drains (cascode sources), the lv gates, the driver rail, vcas and both drains saved (p and n half, MSB cell 0 and the 8-LSB cell). Two things stand out in the waveforms:
- Before the first clock edge every cell is enabled but idle. With its bleeder switched off by the enable, the driver's local rail sits at VDDL (1.32 V), so the first high gate level plus the overshoot at its falling edge reaches 1.333 V. In steady state the driver's own current holds the rail at 1.24 to 1.30 V.
- At rest every switch drain sits at the disabled level, about 1.17 V at 85 C. The first half-cycle lifts the idle half's drain to 3.7 V while its switch is still off, and the cascode's drain-to-source capacitance carries the switch drain up by 0.19 V to 1.36 V. In steady state the switch drain only reaches about 1.05 V, since the switch turns off from a low level. The 9.8 um cascode of the first cut has half that capacitance.

The first-cut cells with the drawn array extracted reached 1.353 V at -40 C and 1.326 V at 85 C in the stress bench. The same full-code run from rest at ff and -40 C gave 1.251 V on the schematic and 1.342 V extracted. The extraction holds 3.2 to 3.8 fF between each segment's switch drain and its drain strap, which adds about 0.09 V to the lift. A run of the schematic with 0.85 fF a finger placed between switch drain and drain gave 1.321 V, which confirms it. Lifting the drain via stacks 2 um clear of the switch drain bar moved that capacitance by only 0.16 fF, so it comes from the device's own Metal1.

## Fix

The bleeders are always on again, as in the first cut, and the first-cut cascode stays. vcas is lowered from 0.745 to 0.72 x VDDH, which lowers the idle level by about 45 mV at ff. The stress bench then gives 1.307 V at -40 C and 1.277 V at 85 C on the extracted array, and 1.269 V and 1.251 V with the third-harmonic network, which lowers the drain swing at a burst start. The slow corner pays about 1.2 dB (doc/load_line.md, README results).
