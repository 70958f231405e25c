# Cascode bias recovery above 5 ns

With the 100 pF decoupling and a divider Thevenin resistance of 50 ohm, vcas recovered from a one-MSB code step with a time constant of 5.1 ns at tt.

## Cause

At the slow corners both the rppd sheet resistance and the MIM capacitance are 10% high, so the time constant is about 20% above its typical value.

## Fix

The Thevenin resistance is 38 ohm (RT about 45 ohm, RB about 238 ohm, both 30u wide). The divider takes 7.1 mA at 2 V (14 mW).

The step was measured with both halves at about code 128, one MSB cell in each half enabled at 2.2 GHz, and drains loaded with 25 ohm. The step is the largest change of the one-cycle average of vcas.

| Corner | vcas / VDDH | Step | Time constant |
|---|---|---|---|
| tt | 0.8400 | 0.83 mV | 3.9 ns |
| ss_cold | 0.8401 | 0.50 mV | 4.6 ns |
| ss_hot | 0.8408 | 0.53 mV | 4.7 ns |
| sf_cold | 0.8396 | 0.69 mV | 3.8 ns |
| ff_hot | 0.8398 | 1.47 mV | 3.2 ns |

The step is still above 1 mV at ff_hot, where VDDH is 2.2 V and the capacitors are 10% low. Meeting 1 mV there needs about 150 pF, and then about 27 ohm (24 mW) to keep the time constant under 5 ns.
