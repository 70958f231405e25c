# First-cut unit cell too weak for full-code power

With the first-cut unit finger (1.5 um lv, 3.5 um hv) and vcas at 0.745 x VDDH, a short tt run at codes 240 and 255 gave 12.5 dBm and 12.7% drain efficiency. The staircase was almost linear (last step 0.95 of the mean step).

## Cause

The finger had been sized for about 4.5 ohms of switch resistance a half, from the load-line formula A = VDDH / (1 + pi Ron / Rdiff), which treats the cell as a resistive switch. In the transient the cascode saturates first. The cell is a current source at every code, the drain swing stays far below VDDH, and power and efficiency follow the cascode current, not Ron.

## Fix

The finger width was swept at tt with the same short run (p255 and the 240-to-255 step over the mean step):

| Finger scale | lv / hv a finger | Output | VDDH / VDDL power | Drain efficiency | Last step / mean step |
|---|---|---|---|---|---|
| 1.0 | 1.5 / 3.5 um | 12.5 dBm | 141 / 79 mW | 12.7% | 0.95 |
| 1.4 | 2.1 / 4.9 um | 15.2 dBm | 184 / 80 mW | 17.8% | 0.95 |
| 1.8 | 2.7 / 6.3 um | 17.1 dBm | 226 / 81 mW | 22.5% | 0.93 |
| 2.4 | 3.6 / 8.4 um | 19.1 dBm | 283 / 83 mW | 28.4% | 0.85 |
| 3.0 | 4.5 / 10.5 um | 20.3 dBm | 330 / 85 mW | 32.2% | 0.71 |
| 3.67 | 5.5 / 12.85 um | 21.0 dBm | 370 / 87 mW | 34.1% | 0.56 |

The unit finger is now 4.2 um lv and 9.8 um hv (scale 2.8), which keeps the total supply power under the 420 mW row at tt (384.5 mW in the channel bench, with 20.19 dBm). Cd in the output network was reduced from 2.58 pF to 1.49 pF to absorb the larger device capacitance (1.71 pF a drain, mean of on and off), which keeps the drain load of the AC design.
