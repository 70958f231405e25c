# Clock driver edges and duty cycle

The first tapers (final stage 80u/120u, p/n 1.5) gave 51 ps edges at ss_cold, and a larger one moved the duty cycle from 50% to 55%.

## Cause

The 19 clk inputs of the cell drivers load the line with about 0.9 pF (measured from the charge drawn on a clock edge), twice the first estimate, because each NAND2 has 28u of clk gate and its Miller charge. The duty cycle moved because the first stage switched below mid-supply, so the slow 50-ohm input edge was cut early on the rising side and late on the falling side.

## Fix

The taper has four stages with a fanout of 3 and a final stage of 240u/480u. The first stage has a p/n ratio of 2.2, which centres its threshold.

| Corner | Rise (20-80%) | Fall (20-80%) | Duty shift |
|---|---|---|---|
| tt | 19.2 ps | 18.4 ps | +0.3% |
| ss_cold | 25.1 ps | 25.2 ps | +0.4% |
| ss_hot | 27.6 ps | 27.0 ps | +0.3% |
| sf_cold | 21.3 ps | 21.7 ps | -0.8% |
| ff_hot | 15.8 ps | 15.3 ps | -0.2% |

The driver and 19 enabled cell drivers take 33 mA from VDDL at tt and 2.2 GHz.
