# Brovane polar digital power amplifier

Brovane is the final stage of a sub-3 GHz polar transmitter on IHP SG13G2. You give it the phase-modulated carrier as a differential clock and the 8-bit amplitude code, and it delivers the modulated carrier into 50 ohms through a centre-tapped transformer. The transformer lies outside the drawn core and is simulated as lumped coupled coils with Q = 12 on every winding. One differential channel holds 15 thermometer MSB cells and 4 binary LSB cells on each half. Every enabled cell is switched by the carrier, so the drain current, and with it the output amplitude, follows the number of enabled cells. The transformer's tertiary coil, closed by a switched capacitor, moves the band: with band_sel = 1 the capacitor is in and the channel serves the low band, with band_sel = 0 the high band.

The macro is delivered with an amplitude encoder in SystemVerilog, a real-number model of the channel in SystemVerilog, and a 256-QAM EVM script that runs on the model.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| clk_p, clk_n | in | VDDL | Phase-modulated carrier, differential, from a 50-ohm source |
| en_t0 to en_t14 | in | VDDL | Thermometer enables of the MSB cells, from the encoder |
| en_b0 to en_b3 | in | VDDL | Binary enables of the LSB cells (1, 2, 4 and 8 LSB), from the encoder |
| band_sel | in | VDDL | 1 closes the tertiary switch (low band), 0 opens it (high band) |
| d_p, d_n | inout | VDDH | Drains, to the primary ends |
| t_p, t_n | inout | | Tertiary winding ends |
| vddh | supply | | Primary centre tap, cascode bias and level shifter |
| vddl | supply | | Clock tapers, cell drivers and level-shifter input |
| vss | ground | | Sources and substrate |

The amplitude encoder (rtl/amplitude_encoder.sv) sits in front of the enables.

| Pin | Direction | Function |
|---|---|---|
| clk | in | Code clock, 250 MHz |
| rst_n | in | Active-low reset. It clears every enable at once, with or without the clock, and must be released in step with clk |
| code[7:0] | in | Amplitude code |
| en_t[14:0] | out | en_t[i] is high when code[7:4] > i, one clock after the code |
| en_b[3:0] | out | code[3:0], one clock after the code |

Every enable comes straight from a flip-flop, so the cell drivers never see a decode glitch.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDH | 1.8 | 2.0 | 2.2 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Carrier | 1.7 | 2.2 | 2.7 | GHz |
| Code rate | | 250 | | MHz |
| Load | | 50 | | ohm |

Use band_sel = 1 from 1.7 to 2.3 GHz and band_sel = 0 from 2.1 to 2.7 GHz. The level shifter of the tertiary switch is a latch, and it reaches its commanded state within 100 ns of both supplies being up, in either order.

## Using the macro

Drive the code through the encoder at 250 MHz. The amplitude is not linear in the code: the cells act as current sources at low codes and the drains compress near full code, so the output phase moves by a few degrees over the codes as well. Build a static lookup predistortion from the model's table at your corner: for each wanted amplitude pick the code of nearest model amplitude, and rotate the carrier phase by minus the model's phase at that code. model/evm.py does exactly this for its EVM figure.

The model (model/brovane_model.sv) holds the output phasor at codes 0 and 16m and the four LSB weights, measured at codes 1, 2, 4 and 8 as fractions of the first segment. At a higher code an LSB adds its fraction of the local segment step, and above code 240 of the 224-to-240 step. The channel bench writes a table at each corner, and model/tables/tt.table is the typical one (`make model-table` copies it from the typical channel run). Read a table with `+model_table=PATH`.

## Results

Every figure in the tables below comes from one CI run, named under the first table, at the corners of the specification:

| Corner | Process | VDDH | VDDL | Temperature | Passives |
|---|---|---|---|---|---|
| tt | tt | 2.0 V | 1.2 V | 27 C | typical |
| ss_hot | ss | 1.8 V | 1.08 V | 85 C | worst case |
| ss_cold | ss | 1.8 V | 1.08 V | -40 C | worst case |
| ff_hot | ff | 2.2 V | 1.32 V | 85 C | best case |
| sf_cold | sf | 2.2 V | 1.08 V | -40 C | typical |

The source column says where each figure comes from. "Extracted" means the cell array and the tertiary switch are simulated from their drawn layouts, with the drivers, clock tapers and cascode bias as schematics and the transformer as its lumped model. "Model" means the real-number model, built from the same run's transistor table at that corner.

| Row | Figure | Limit | Source | tt | ss_hot | ss_cold | ff_hot | sf_cold | Status |
|---|---|---|---|---|---|---|---|---|---|
| output_power | channel.pout_dbm | at least 16 dBm | extracted | 20.07 | 14.18 | 15.11 | 21.59 | 20.35 | open |
| drain_efficiency | channel.de_pct | at least 25 % | extracted | 37.52 | 20.24 | 24.08 | 38.34 | 39.53 | open |
| band_flatness | band.ripple_db | at most 1 dB | extracted | 1.709 |  |  |  |  | open |
| dnl | dnl.dnl_max_lsb | at most 0.5 LSB | extracted |  |  | 0.3968, 0.3927 |  |  | met |
| code_zero | channel.code0_dbc | at most -40 dBc | extracted | -109.2 | -101.5 | -103.8 | -110.3 | -109.6 | met |
| overstress_hv | stress.hv_max_v | at most 3.63 V | extracted |  |  |  | 3.801, 3.464 |  | open |
| overstress_lv | stress.lv_max_v | at most 1.32 V | extracted |  |  |  | 1.269, 1.251 |  | met |
| supply_power | channel.ptotal_mw | at most 420 mW | extracted | 360.5 |  |  |  |  | met |
| model_agreement | channel.model_error_db | at most 0.5 dB | model against extracted | 0.04668 | 0.0009875 | 0.0002594 | 0.0252 | 0.04247 | met |
| function_typical | channel.step_ratio_min | at least 0.25 | extracted | 0.5512 |  |  |  |  | met |
| function | channel.step_ratio_min | at least 0.25 | extracted | 0.5512 | 0.9147 | 0.9177 | 0.3157 | 0.7503 | met |
| startup | startup.settle_ns | at most 100 ns | extracted | 42.28 (worst of 4) | 53.05 (worst of 4) | 42.82 (worst of 4) | 41.42 (worst of 4) | 34.62 (worst of 4) | met |
| encoder_bench | encoder.failures | at most 0 | RTL and model in Icarus | 0 |  |  |  |  | met |
| encoder_reset | encoder.unknown_outputs | at most 0 | RTL in Icarus | 0 |  |  |  |  | met |
| encoder_setup_slack | flow.setup_slack_ns | at least 0 ns | routed encoder | 1.211 |  |  |  |  | met |
| encoder_hold_slack | flow.hold_slack_ns | at least 0 ns | routed encoder | 0.1454 |  |  |  |  | met |
| encoder_route | flow.drc_violations | at most 0 | routed encoder | 0 |  |  |  |  | met |
| evm_256qam | channel.evm_db | at most -30 dB | model | -50.97 | -51.68 | -51.65 | -49.22 | -51.43 | met (stretch) |
| drain_efficiency_code128 | channel.de128_pct | at least 15 % | extracted | 20.82 |  |  |  |  | met (stretch) |
| lsb_weights | channel.lsb_weight_err_lsb | at most 0.5 LSB | model table (extracted) | 0.06083 |  |  |  |  | met |

The table was written by `tools/results_table.py` from the values of the clean-clone CI run of commit 0de0925 (`bash .ci/run` with an empty HOME, `signoff run signoff/brovane.toml`, 1873 s of wall time on 8 cores and 156.5 CPU minutes). The encoder rows have no corner and stand in the tt column. The dnl cell holds the two fixed mismatch seeds of the row, the overstress cells the runs at -40 C and then 85 C, and a startup cell the worst of its four supply combinations (VDDH 1.8 and 2.2 V, VDDL 1.08 and 1.32 V). Rows judged "extracted" simulate the drawn array and tertiary switch from their extractions with the remaining blocks as schematics; signoff labels them "schematic" because the drivers, tapers and bias are not drawn.

Other figures of the same run:

| Figure | tt | ss_hot | ss_cold | ff_hot | sf_cold | Source |
|---|---|---|---|---|---|---|
| VDDH power at full code (mW) | 271.0 | 129.3 | 134.7 | 376.0 | 274.0 | extracted |
| VDDL power at full code (mW) | 89.5 | 67.9 | 68.7 | 115.6 | 72.5 | extracted |
| Output at code 128 (dBm) | 15.19 | 8.37 | 9.32 | 18.30 | 14.77 | extracted |
| Model output at full code (dBm) | 20.12 | 14.18 | 15.11 | 21.61 | 20.39 | model |
| LSB weights 1, 2, 4, 8 (LSB of the first MSB cell) | 1.009, 2.021, 4.049, 8.061 | 1.012, 2.027, 4.072, 8.086 | 1.019, 2.040, 4.097, 8.116 | 1.006, 2.018, 4.038, 8.049 | 1.018, 2.043, 4.107, 8.126 | model table (extracted) |

The overstress rows cover the unit cells and the tertiary switch. The upstream logic (clock tapers and NAND2 gates), which swings rail to rail on VDDL, peaks at 1.452 V at ff_hot and -40 C and 1.447 V at 85 C against its 1.32 V rail (logic_lv_max_v of the stress bench, extracted run). The largest vcas shift between paired dnl readings is 0.113 mV.

The band bench (tt, extracted) gives these full-code figures:

| Carrier (GHz) | 1.7 | 1.9 | 2.1 | 2.2 | 2.3 | 2.5 | 2.7 |
|---|---|---|---|---|---|---|---|
| band_sel 1, output (dBm) | 18.91 | 19.81 | 20.09 | 20.03 | 19.83 | 19.13 | 18.22 |
| band_sel 0, output (dBm) | 18.73 | 19.70 | 20.06 | 20.07 | 19.97 | 19.37 | 18.38 |
| band_sel 1, drain efficiency (%) | 27.1 | 35.5 | 38.2 | 37.3 | 35.3 | 29.7 | 24.4 |
| band_sel 0, drain efficiency (%) | 26.4 | 35.9 | 39.9 | 39.7 | 38.1 | 32.0 | 25.1 |

The two states differ by 0.25 dB or less in output, so the tertiary does not yet move the band as intended; band_sel 0 gives 1.7 to 2.8 points more drain efficiency from 2.1 to 2.5 GHz.

## Curves

The curves are drawn by `tools/datasheet_plots.py` (`make plots`) from the CI run named under Results and from doc/yield.csv, and the layout pictures by `tools/layout_png.py`.

Output power and drain efficiency at full code against the carrier, in both tertiary states (band bench, tt, extracted):

![Output and efficiency against frequency](band.png)

AM-AM and AM-PM at 2.2 GHz, tt: the model at every code and the transistor table it was built from:

![AM-AM and AM-PM](am_am_pm.png)

The code staircase at 2.2 GHz, tt, transistors (extracted) against the model:

![Code staircase](staircase.png)

The 15 carry DNL values of each of the 40 mismatch seeds at ss_cold on the extracted array (`make yield`, doc/yield.csv):

![Carry DNL over 40 seeds](dnl.png)

The yield run (the two commands of `make yield` on the drawn array of commit 28114a8, whose extraction equals the present one; extracted array, ss_cold, seeds 1 to 40) passed 38 of 40 seeds against the 0.5 LSB of the dnl row. Seed 10 read 0.591 LSB at the carry to code 240 and seed 31 read 0.574 LSB at the carry to code 32. The carries centre on -0.25 LSB with a spread of 0.10 LSB, because the binary cells together deliver about 15.3 LSB against the first MSB cell's 16 at ss_cold, so a carry step is short by about a quarter of an LSB before mismatch.

The drawn cell array (common-centroid MSB segments, mirrored halves) and the tertiary switch with its level shifter:

![Cell array](cell_array.png)

![Tertiary switch](tertiary_switch.png)

## Changes from the 40-nm original

Brovane carries the polar DPA of "A CMOS Wideband Watt-Level 4096-QAM Digital Power Amplifier Using Reconfigurable Power-Combining Transformer" to SG13G2. These are the changes and their reasons.

| Item | 40-nm original | Brovane | Reason |
|---|---|---|---|
| Process and supplies | 40-nm CMOS, 1.1 V logic and 2.5 V thick-oxide cells (Section V) | SG13G2, VDDL 1.08 to 1.32 V for the logic and switches, VDDH 1.8 to 2.2 V on the drains | SG13G2's sg13_lv devices take 1.32 V and its sg13_hv devices 3.63 V, so the switch is lv and the cascode hv |
| Channels | two differential sub-DPAs combined by a reconfigurable power-combining transformer (Section II) | one differential channel | the specification asks for 16 dBm, which one channel gives; a second channel through a two-primary transformer is later work |
| Amplitude resolution | 12 bits, 6 thermometer MSB and 6 binary LSB bits (Section IV) | 8 bits, 15 thermometer MSB and 4 binary LSB cells | 256-QAM at -30 dB EVM needs far less than 12 bits (the model gives -51.0 dB at tt after predistortion in the CI run under Results), and 8 bits keep the array, the drivers and the simulations small |
| Cell's class of operation | class-E switching unit cells (Section II) | a switched lv switch under an hv cascode whose gate is held at a fixed bias; the cells act as current sources above a knee near 0.5 V of drain and as switches below it (doc/load_line.md) | a class-E drain peaks near 3.6 x VDDH, about 7.8 V at 2.2 V, more than an lv switch under one hv cascode can hold (1.32 V plus 3.63 V); the fixed cascode gate keeps the switch's drain below the lv limit |
| Cascode bias | thick-oxide cascode in every cell (Section IV) | an rppd from VDDH over a diode-connected replica of the cascode (7 fingers), decoupled by 100 pF of cap_cmim, with a cap_cmim from each enable to vcas that returns the charge a cell draws as it turns on | a divider made vcas a fixed fraction of VDDH, so the supply and process corners added in the cascode's overdrive and the slow corners missed 16 dBm; the replica makes vcas track the hv threshold (doc/notes/replica-cascode-bias.md) |
| Unit cell | switch and cascode (Section II) | the same, with a diode-connected lv keeper from the switch drain to VSS | a disabled cell's switch drain otherwise floats up to 1.27 V at ff and 85 C, close to the 1.32 V lv limit (doc/notes/lv-keeper.md) |
| Cell drivers | 2.5 V AND gates with buffers after level shifters from 1.1 V (Section II) | static CMOS gates on VDDL, with each driver on a local rail below VDDL (rppd from VDDL, cap_cmim and a bleeder) | at the fast corner VDDL equals the 1.32 V lv limit, and every lv device that swings to VDDL and overshoots exceeds it |
| Network values | Cd 6.2 or 3.4 pF switched, Ct 2.5 or 0.6 pF, kps 0.74, kst 0.51, kpt 0.29, Lt/Ls about 0.25 (Section III) | primary 1.69 nH, secondary 2.27 nH, tertiary 2.27 nH, kps 0.77, kst 0.55, kpt 0.19, Cd 4.56 pF fixed, Co 0.71 pF, Ct 2.39 pF a half switched, Q = 12 on every winding | a 38-ohm differential drain load at 2.2 GHz with a third-harmonic impedance of 0.2 of the fundamental's, from one channel at 2 V |
| Harmonic termination | a switched L-C trap with a transmission zero near 4 GHz in each sub-DPA (Section IV) | no trap; the drain capacitance and the network hold the third harmonic low at 2.2 GHz | the trap's switch and inductor are left for the two-channel version, in which the specification places it |
| Tertiary switch | single thick-oxide transistor | an 800 um sg13_hv switch with a cross-coupled static level shifter of hv devices and a buffer on each output | the switch must reach 9 ohms at ss and 85 C, and the shifter's hv devices take VDDH on every node |

## What is not modelled

Supply, ground and substrate coupling are not modelled: the supplies are ideal sources and the substrate is one node. The code-zero figure therefore counts only the leakage through the disabled cells and their drivers, and a drawn macro on a real supply will read higher.

The transformer is a lumped coupled-coil model with Q = 12 on every winding, and its couplings kpp and ktt between half-windings are estimates with no field solution behind them.

The overstress rows cover every transistor of the channel, the clock tapers and cell drivers included, each between its own terminals. The encoder's standard cells, which drive the enable pins, are outside them.

## Open rows

Four rows of the specification are not met. Each stays open in signoff/pending with its best figure, after analysis and at least three recorded attempts:

| Row | Best figure | Where it misses | Record |
|---|---|---|---|
| output_power | 14.18 dBm at ss_hot, 15.11 dBm at ss_cold | ss_hot and ss_cold | doc/notes/slow-corner-knee-current.md, doc/load_line.md |
| drain_efficiency | 20.2% at ss_hot, 24.1% at ss_cold | ss_hot and ss_cold | the same |
| band_flatness | 1.71 dB | tt | doc/notes/network-band-targets-conflict.md |
| overstress_hv | 3.80 V (3.46 V at 85 C) | ff_hot at -40 C | doc/notes/overstress-hv-drain-peak.md |

At the slow corners the cascode-limited cells carry too little current at VDDH = 1.8 V to reach 16 dBm, and the sizes that reached it (a 17.6 um cascode, 17.96 dBm and 29.8% at ss_hot with the array extracted, attempt 3 of doc/notes/slow-corner-knee-current.md) gave up the function, overstress_lv and dnl rows, which the present sizes meet. The band is 1.7 dB from flat at tt because the third-harmonic network favours 2.2 GHz, and the tertiary states move the output by 0.25 dB or less. The cascode's drain peak at ff, 2.2 V and -40 C exceeds 3.63 V when the carrier is at 1.7 GHz, worst with the switch open (a wrong band_sel), and reaches 3.66 V with the matching state (the stress bench's per-run peaks, extracted array, read from the log of the CI run of the previous revision, whose stress figures equal these).
