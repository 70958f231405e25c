# Slow-corner output and efficiency limited by the cascode knee

With the first-cut finger (9.8 um cascode, 4.2 um switch) the channel bench gave 14.86 dBm and 20.1% at ss_hot and 15.94 dBm and 24.1% at ss_cold, against the specification's 16 dBm and 25% at every corner.

## Cause

The unit finger's DC load line (`load_line` bench) shows a knee near 0.5 V of drain at ss_hot for any cascode width, and only 0.35 mA a finger at 1 V. The ss_hot transient (run A of doc/load_line.md, drain and vcas saved) has its drain bottom at about 0.85 V, above the knee, with a linear staircase (last step 1.02 of the mean), so every cell is a current source and the drain swing is about 0.53 x VDDH. For a square current into a tuned load the drain efficiency is then about 0.64 x A / VDDH before the network's loss, which is the 24% seen.

## Attempts

| Attempt | Change | ss_hot output, DE | What broke |
|---|---|---|---|
| 1 (run A) | cascode 19.6 um | 16.71 dBm, 24.1% | 442 mW at tt, drain 5.28 V at ff and -40 C |
| 2 (run D) | and switch 5.25 um | 17.58 dBm, 27.1% | ff_hot last step 0.236, under the function row |
| 3 (run K) | cascode 17.6 um, switch 4.2 um, switched bleeders, smaller drivers, network at 38.4 ohms with a low third-harmonic impedance | 17.73 dBm, 28.7% (17.96 dBm, 29.8% with the drawn array extracted) | with the array extracted: function at ff_hot 0.234, overstress_lv 1.40 V, dnl 1.1 LSB, all met by the first cut |
| 4 | vcas from an rppd over a diode-connected replica of the cascode, first-cut finger, keeper on the switch drain | 16.54 dBm, 29.0% (array extracted) | nothing: ff_hot last step 0.300, carry DNL 0.22 and 0.31 LSB, lv switch drains under 1 V |

## Outcome

Attempts 1 to 3 did not land: attempt 3 met the slow corner but gave up three rows that the first cut meets, so the first-cut sizes stayed. Attempt 4 changed the bias instead of the cells. vcas now comes from a replica of the cascode, which narrows the spread between the slow and the fast corner (doc/notes/replica-cascode-bias.md). With the array extracted it gives 16.54 dBm and 29.0% at ss_hot with the first-cut finger, and the function, dnl and overstress_lv figures of the unit cells hold, so the output_power and drain_efficiency rows are closed.
