# Load line

Each half of the channel is 255 unit fingers in parallel, and every finger is an sg13_lv_nmos switch (4.2 um, L 0.13 um) under an sg13_hv_nmos cascode (9.8 um, L 0.45 um). The cascode saturates above a knee near 0.5 to 0.85 V of drain at every corner, so the cells behave as current sources while the drain stays above the knee and as switches with an on-resistance below it. At the slow corners the drain stays above the knee, so output and drain efficiency follow the knee current and the drain load. At tt and the fast corners the drain swings into the knee, so output follows VDDH and the on-resistance, and the staircase compresses at full code.

The cascode gate comes from an rppd over a diode-connected replica of the cascode (doc/notes/replica-cascode-bias.md), so vcas tracks the hv threshold. With vcas a fixed 0.72 of VDDH, as in the earlier revisions below, the supply and process corners added in the cascode's small overdrive and no set of sizes held the slow and the fast corner together.

## Unit finger

The `load_line` bench sweeps the drain of one finger (nf = 1) from 0 to 4.4 V, with vcas from the bias cell and the switch gate held high by a cell driver at its local rail. Run `signoff sim signoff/brovane.toml load_line --corner CORNER` (and `--at temp=-40` on ff_hot). The figures are from the schematic, with the replica bias.

| Corner | vcas (V) | Switch gate (V) | Ron at 0.1 V (ohm) | Current at 1 V (mA) | Knee, 90% of the current at VDDH (V, mA) |
|---|---|---|---|---|---|
| ss_hot (ss, 1.8 V, 85 C) | 1.450 | 1.017 | 746 | 0.431 | 0.63, 0.407 |
| ss_cold (ss, 1.8 V, -40 C) | 1.408 | 1.016 | 562 | 0.470 | 0.51, 0.441 |
| tt (2.0 V, 27 C) | 1.506 | 1.129 | 504 | 0.693 | 0.68, 0.660 |
| ff_hot (ff, 2.2 V, 85 C) | 1.618 | 1.241 | 493 | 0.885 | 0.85, 0.860 |
| ff, 2.2 V, -40 C | 1.540 | 1.240 | 351 | 1.034 | 0.69, 0.988 |
| sf_cold (sf, 2.2 V, -40 C) | 1.598 | 1.015 | 452 | 0.696 | 0.55, 0.652 |

The knee current spreads 2.11 from ss_hot to ff_hot and 2.43 to ff at -40 C. With vcas at 0.72 x VDDH the same bench gave 0.300, 0.347, 0.593, 0.825, 1.052 and 0.644 mA in the same order (spreads 2.75 and 3.51). The replica gives ss_hot 36% more knee current and ff_hot 4% more. One half is 255 fingers, so at ss_hot it carries about 104 mA at the knee.

## Whole channel at full code, divider bias

These runs were made with vcas at a fixed fraction of VDDH, before the replica bias. The present figures at every corner are in the README's results table.

Each row is a transient of the whole channel on the schematic at 2.2 GHz in the closed tertiary state, at codes 0, 240 and 255 (about 30 carrier cycles in all), with the network of its row. These sizing runs were made outside the bench set, with the same cells, fixture and measurement as the `channel` bench. The last step is the 240-to-255 step projected on the staircase over the mean step (255 over 16 codes), as in the function row. The drain peak is the largest drain voltage of the run.

| Run | Cascode, switch finger | Driver | Network | ss_hot output, DE | tt output, DE, total supply | ff_hot last step, drain peak | Drain peak at ff, -40 C |
|---|---|---|---|---|---|---|---|
| first cut | 9.8, 4.2 um | first cut | first cut | 14.86 dBm, 20.1% (channel bench) | 20.19 dBm, 34.9%, 384.5 mW | 0.345 | 5.68 V (stress bench) |
| A | 19.6, 4.2 um | first cut | first cut, Cd 0.3 pF | 16.71 dBm, 24.1% | 21.21 dBm, 37.0%, 442 mW | 0.264, 4.88 V | 5.28 V |
| D | 19.6, 5.25 um | first cut | first cut, Cd 0.3 pF | 17.58 dBm, 27.1% | 21.57 dBm, 37.7%, 469 mW | 0.236, 5.15 V | |
| E | as D, 40% clock duty | first cut | first cut, Cd 0.3 pF | 15.98 dBm, 25.2% | 20.79 dBm, 41.1%, 380 mW | 0.240, 4.26 V | |
| G | 19.6, 5.25 um | switched bleeder | first cut, Cd 0.3 pF | 18.23 dBm, 27.9% | 21.69 dBm, 36.6%, 467 mW | 0.231, 5.32 V | |
| H | 19.6, 4.2 um | switched bleeder | first cut, Cd 0.3 pF | 17.52 dBm, 25.5% | 21.45 dBm, 36.2%, 446 mW | 0.253, 5.12 V | |
| I | 19.6, 4.2 um | switched bleeder | first retune (30.8 ohm) | 17.12 dBm, 22.9% | 21.48 dBm, 33.8%, 476 mW | 0.313, 4.63 V | |
| J | 19.6, 4.2 um | switched bleeder, smaller | first cut, Cd 0.3 pF | 17.43 dBm, 25.8% | 21.41 dBm, 36.8%, 424 mW | 0.254, 5.06 V | |
| K | 17.6, 4.2 um | switched bleeder, smaller | second retune (38.4 ohm) | 17.73 dBm, 28.7% | 21.35 dBm, 37.3%, 413 mW | 0.270, 4.50 V | |

Run K also gives 18.68 dBm and 33.6% at ss_cold and 21.81 dBm, 40.3% and 415 mW at sf_cold. Its drain peak at ff and -40 C was 4.78 V at 2.2 GHz.

Run K was then built (17.6 um cascode, 3.59 to 4.25 pF of Cd, the second network retune, the 800 um tertiary switch) and simulated with the drawn array extracted, in the channel, stress and dnl benches. It met the slow corner (17.96 dBm and 29.8% at ss_hot, 413 mW at tt) but missed three rows that the first cut meets:

| Row | First cut | Run K, extracted |
|---|---|---|
| function at ff_hot | 0.345 | 0.234 (0.210 with Cd cut to 3.59 pF for the array's drain wiring) |
| overstress_lv, ff_hot at -40 and 85 C | 1.275 V | 1.399 V and 1.359 V |
| dnl at ss_cold, two seeds | 0.196, 0.231 LSB | 1.069, 1.111 LSB |
| overstress_hv, ff_hot at -40 and 85 C | 4.80 V | 4.15 V and 3.85 V |

The lv stress comes from the start of a burst (doc/notes/lv-overstress-burst-start.md). The carry DNL has every carry near -0.7 LSB. A long-dwell run of the same netlist gave the same carries, and the cause is the coupling between the array's gate tracks (doc/notes/gate-track-coupling-dnl.md). Since a met row may not be given up, run K is not used.

The first-cut sizes, simulated with the drawn array extracted, also missed two of those rows: the lv stress reached 1.353 V at ff and -40 C (the drain-to-source wiring of the drawn segments adds to the cascode's own capacitance), and the carry DNL read 0.77 and 1.05 LSB (coupled gate tracks, doc/notes/gate-track-coupling-dnl.md). The design therefore has vcas at 0.72 x VDDH and a vss shield between every two gate tracks. That gave 13.76 dBm and 18.2% at ss_hot, against 14.96 dBm and 20.4% with vcas at 0.745. The second network retune (third harmonic at 0.2 of the fundamental, 4.56 pF of Cd for the first-cut cells, about 39.6 ohms at 2.2 GHz in the network AC bench with the present drain capacitance) then raised ss_hot to 14.18 dBm and 20.2% and lowered the cascode stress at ff and -40 C from 4.60 to 3.80 V, at the cost of band flatness (1.71 dB against 1.44 dB at tt). The extracted figures at every corner are in the README's results table.

## The window with the divider bias

The design targets behind the sizing hold margin over the specification's rows: 16.5 dBm and 27% at ss_hot and ss_cold, a last step of 0.3 at ff_hot, a drain peak of 4.6 V at ff and -40 C, and 420 mW at tt. With the plan's levers no window holds them together with the rows that the first cut already meets.

The levers acted as follows:
- Cascode width raises the knee current at every corner by the same factor. Twice the first cut's width met the slow corner's output, but with the first network it took 442 mW at tt and peaked the drain above 5 V at the fast corner. Its larger drain-to-source capacitance also lifts a disabled cell's cascode source by about 0.19 V when the first drain swing of a burst arrives.
- Switch width raises the slow-corner output and efficiency (run D), but it compresses the fast corner below the function row's 0.25.
- Switching off each driver's bleeder while its cell is enabled saved 24 mW of VDDL at full code, but before the first clock edge of a burst the rail then sits at VDDL, and the lv gate reached 1.333 V at ff_hot. Smaller output inverters, NAND2 clock devices and clock tapers, sized near fanout 1 into the 16-finger gate load, saved another 13 mW at tt for 0.04 dB of output.
- The network's drain load and its third-harmonic impedance cut the spread itself. A higher drain load raises the current-limited output and efficiency at ss_hot and lowers the voltage-limited supply power at tt, and a drain capacitance of 6.3 pF a half holds the third harmonic at 0.2 of the fundamental's impedance, so the fast-corner drain stays near a sine.
- A shorter conduction angle, tried as a 40% clock duty (run E), raised the tt efficiency by 3 points but cost 1.6 dB and 1.9 points at ss_hot, because the slow drivers shorten the pulse further.
- A lower vcas (0.70 x VDDH, runs L and M) eased the fast corner (last step 0.29, drain peak 4.4 V) but dropped ss_hot to 16.5 dBm and 24.4%.
- The divider power (15 mW at 1.8 V) was left as it is, because its 4 ns time constant sets the settling of vcas after a code step and with it the carry DNL.

Every lever that strengthens the slow corner strengthens the fast corner by the same 2.7, because vcas follows VDDH and the process corner adds to the supply corner. A cascode bias that tracks the hv threshold rather than VDDH would cut that spread, but the specification's bias block is a resistor divider.

| Run | vcas | ss_hot output, DE | tt total supply | ff_hot last step, drain peak |
|---|---|---|---|---|
| L (as K, vcas 0.70 x VDDH, switched bleeder) | 0.70 | 16.51 dBm, 24.4% | 393 mW | 0.291, 4.40 V |
| M (as L, bleeder always on) | 0.70 | 15.76 dBm, 23.4% | 392 mW | 0.294, 4.32 V |
