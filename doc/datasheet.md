# Brovane polar digital power amplifier

Brovane is the final stage of a sub-3 GHz polar transmitter on IHP SG13G2. You give it the phase-modulated carrier as a differential clock and the 8-bit amplitude code, and it delivers the modulated carrier into 50 ohms through a centre-tapped transformer. The transformer lies outside the drawn core and is simulated as lumped coupled coils with Q = 12 on every winding. One differential channel holds 15 thermometer MSB cells and 4 binary LSB cells on each half. Every enabled cell is switched by the carrier, so the drain current, and with it the output amplitude, follows the number of enabled cells. Two switched capacitors move the band together. The transformer's tertiary coil is closed by a switched capacitor (Ct), and a differential third-harmonic trap across the drains, an inductor Ln outside the core in series with a switched capacitor Cn inside it, adds more drain capacitance at the carrier when its switch is closed. band_sel = 1 closes both switches and the channel serves the low band, band_sel = 0 opens both for the high band. The trap also holds the third harmonic of the drain voltage low in both states.

The macro is delivered with an amplitude encoder in SystemVerilog, a real-number model of the channel in SystemVerilog, and a 256-QAM EVM script that runs on the model.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| clk_p, clk_n | in | VDDL | Phase-modulated carrier, differential, from a 50-ohm source |
| en_t0 to en_t14 | in | VDDL | Thermometer enables of the MSB cells, from the encoder |
| en_b0 to en_b3 | in | VDDL | Binary enables of the LSB cells (1, 2, 4 and 8 LSB), from the encoder |
| band_sel | in | VDDL | 1 closes the tertiary and trap switches (low band), 0 opens them (high band) |
| d_p, d_n | inout | VDDH | Drains, to the primary ends |
| t_p, t_n | inout | | Tertiary winding ends |
| n_p, n_n | inout | VDDH | Trap ends, each to its drain through a trap inductor (Ln) outside the core |
| vddh | supply | | Primary centre tap, cascode bias and level shifter |
| vddl | supply | | Clock tapers, cell drivers and level-shifter input |
| vss | ground | | Sources and substrate |

The amplitude encoder (rtl/amplitude_encoder.sv) sits in front of the enables.

| Pin | Direction | Function |
|---|---|---|
| clk | in | Code clock, 250 MHz |
| rst_n | in | Active-low reset. It clears every enable at once, with or without the clock, and must be released in step with clk |
| code[7:0] | in | Amplitude code |
| band_request | in | Requested band state, 1 for the low band |
| en_t[14:0] | out | en_t[i] is high when code[7:4] > i, one clock after the code |
| en_b[3:0] | out | code[3:0], one clock after the code |
| band_sel | out | Registered band state, to the macro's band_sel pin. It is 1 in reset |

Every enable comes straight from a flip-flop, so the cell drivers never see a decode glitch. When band_request changes, the enables are 0 for exactly 4 clocks (16 ns), and band_sel follows the request one clock after they fall, so both band switch gates move with every cell off. The bias of the switch nodes settles after the code returns. A request that changes again during the hold starts the hold over. Reset sets band_sel to 1 at once, so assert it with the code at 0 whenever band_sel may be 0.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDH | 1.8 | 2.0 | 2.2 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Carrier | 1.7 | 2.2 | 2.7 | GHz |
| Code rate | | 250 | | MHz |
| Load | | 50 | | ohm |

The level shifters of the tertiary and trap switches are latches, and each reaches its commanded state within 100 ns of both supplies being up, in either order.

### Band table

| Carrier | band_sel | Tertiary and trap switches |
|---|---|---|
| 1.7 GHz up to 2.3 GHz | 1 | closed |
| above 2.3 GHz up to 2.7 GHz | 0 | open |

Every figure of this datasheet is given in the state of this table. The table is an absolute-maximum condition, not a tuning choice. In the other state the trap does not hold the third harmonic (a third-harmonic drain-impedance ratio of 0.57 at worst against 0.29, from the network_ac AC model at tt), and at full code at ff, 2.2 V and -40 C a cascode reaches 4.03 V (misuse bench, CI run under Results, extracted array and switches), over the 3.63 V of the sg13_hv devices. Set band_sel from the carrier, never from the process or temperature, and change it only through the encoder, which holds the code at 0 for 16 ns around the change.

### Stopping the carrier

The code must be 0 whenever the carrier stops. Each cell is an AND of its enable and its clock phase, so a carrier that stops with clk_p high and a nonzero code holds every enabled cell of that half on at DC, with no output. At full code the stopped bench measured 207 mA from VDDH at tt and -40 C (183 mA at 85 C) and 287 mA at ff, 2.2 V and -40 C (251 mA at 85 C), with every device within its limit (the stopped_carrier rows, CI run under Results; the tt runs by `signoff sim signoff/brovane.toml stopped --corner tt`).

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

The source column says where each figure comes from. "Extracted" means the cell array and both band switches are simulated from their drawn layouts, with the drivers, clock tapers and cascode bias as schematics and the transformer and trap inductors as their lumped model. "Model" means the real-number model, built from the same run's transistor table at that corner.

| Row | Figure | Limit | Source | tt | ss_hot | ss_cold | ff_hot | sf_cold | Status |
|---|---|---|---|---|---|---|---|---|---|
| output_power | channel.pout_dbm | at least 16 dBm | command channel; extracted cell_array, tertiary_switch, trap_switch; schematic clock_driver, cell_driver, cascode_bias | 20.08 | 16.27 | 17.05 | 21.41 | 20.31 | met |
| drain_efficiency | channel.de_pct | at least 25 % | command channel; extracted cell_array, tertiary_switch, trap_switch; schematic clock_driver, cell_driver, cascode_bias | 36 | 27.3 | 31.63 | 35.22 | 38.05 | met |
| band_flatness | band.ripple_db | at most 1 dB | extracted cell_array, tertiary_switch, trap_switch; schematic clock_driver, cell_driver, cascode_bias | 0.6173 |  |  |  |  | met |
| dnl | dnl.dnl_max_lsb | at most 0.5 LSB | extracted cell_array, tertiary_switch, trap_switch; schematic clock_driver, cell_driver, cascode_bias |  |  | 0.2468, 0.2209 |  |  | met |
| code_zero | channel.code0_dbc | at most -40 dBc | command channel; extracted cell_array, tertiary_switch, trap_switch; schematic clock_driver, cell_driver, cascode_bias | -65.62 | -65.08 | -65.72 | -65.11 | -63.75 | met |
| overstress_hv | stress.hv_max_v | at most 3.63 V | extracted cell_array, tertiary_switch, trap_switch; schematic clock_driver, cell_driver, cascode_bias |  |  |  | 4.008, 3.615 |  | open |
| overstress_lv | stress.lv_max_v | at most 1.32 V | extracted cell_array, tertiary_switch, trap_switch; schematic clock_driver, cell_driver, cascode_bias |  |  |  | 1.299, 1.293 |  | met |
| supply_power | channel.ptotal_mw | at most 420 mW | command channel; extracted cell_array, tertiary_switch, trap_switch; schematic clock_driver, cell_driver, cascode_bias | 378.4 |  |  |  |  | met |
| model_agreement | channel.model_error_db | at most 0.5 dB | model against transistors; command channel; extracted cell_array, tertiary_switch, trap_switch; schematic clock_driver, cell_driver, cascode_bias | 0.03605 | 0.01819 | 0.02186 | 0.02342 | 0.0563 | met |
| function_typical | channel.step_ratio_min | at least 0.25 | command channel; extracted cell_array, tertiary_switch, trap_switch; schematic clock_driver, cell_driver, cascode_bias | 0.4535 |  |  |  |  | met |
| function | channel.step_ratio_min | at least 0.25 | command channel; extracted cell_array, tertiary_switch, trap_switch; schematic clock_driver, cell_driver, cascode_bias | 0.4535 | 0.8184 | 0.8127 | 0.3457 | 0.5673 | met |
| startup | startup.settle_ns | at most 100 ns | extracted tertiary_switch, trap_switch; schematic cascode_bias | 5.359 to 6.451 (4 values) | 6.513 to 7.617 (4 values) | 5.316 to 6.359 (4 values) | 5.41 to 6.479 (4 values) | 2.586 to 3.255 (4 values) | met |
| encoder_bench | encoder.failures | at most 0 | command encoder, no corners | 0 |  |  |  |  | met |
| encoder_reset | encoder.unknown_outputs | at most 0 | command encoder, no corners | 0 |  |  |  |  | met |
| encoder_setup_slack | flow.setup_slack_ns | at least 0 ns | command flow, no corners | 1.151 |  |  |  |  | met |
| encoder_hold_slack | flow.hold_slack_ns | at least 0 ns | command flow, no corners | 0.1359 |  |  |  |  | met |
| encoder_route | flow.drc_violations | at most 0 | command flow, no corners | 0 |  |  |  |  | met |
| evm_256qam | channel.evm_db | at most -30 dB | model; command channel; extracted cell_array, tertiary_switch, trap_switch; schematic clock_driver, cell_driver, cascode_bias | -50.33 | -51.57 | -51.56 | -49.2 | -51.12 | met on the schematic (stretch) |
| drain_efficiency_code128 | channel.de128_pct | at least 15 % | command channel; extracted cell_array, tertiary_switch, trap_switch; schematic clock_driver, cell_driver, cascode_bias | 22.18 |  |  |  |  | met on the schematic (stretch) |
| lsb_weights | channel.lsb_weight_err_lsb | at most 0.5 LSB | model table; command channel; extracted cell_array, tertiary_switch, trap_switch; schematic clock_driver, cell_driver, cascode_bias | 0.02191 |  |  |  |  | met |
| band_settling | band.settle_db | at most 0.05 dB | extracted cell_array, tertiary_switch, trap_switch; schematic clock_driver, cell_driver, cascode_bias | 0.01002 |  |  |  |  | met |
| band_other_settling | band_other.settle_db | at most 0.05 dB | extracted cell_array, tertiary_switch, trap_switch; schematic clock_driver, cell_driver, cascode_bias | 0.00616 |  |  |  |  | met |
| hv_wrong_state | misuse.hv_max_v | at most 3.63 V | extracted cell_array, tertiary_switch, trap_switch; schematic clock_driver, cell_driver, cascode_bias |  |  |  | 4.034, 3.644 |  | missed on the schematic (stretch) |
| stopped_carrier_hv | stopped.hv_max_v | at most 3.63 V | extracted cell_array, tertiary_switch, trap_switch; schematic clock_driver, cell_driver, cascode_bias |  |  |  | 2.889, 2.569 |  | met |
| stopped_carrier_lv | stopped.lv_max_v | at most 1.32 V | extracted cell_array, tertiary_switch, trap_switch; schematic clock_driver, cell_driver, cascode_bias |  |  |  | 1.292, 1.292 |  | met |

The table was written by `tools/results_table.py` from the report of the clean-clone CI run of commit 44ce63c (`bash .ci/run` with an empty HOME, `signoff run` on every configuration, 3301 s of wall time on 8 cores). Each status and source is signoff's own. The encoder rows have no corner and stand in the tt column. The dnl cell holds the two fixed mismatch seeds of the row, the overstress, stopped-carrier and wrong-state cells the runs at -40 C and then 85 C, and a startup cell the range over its four supply combinations (VDDH 1.8 and 2.2 V, VDDL 1.08 and 1.32 V). Every row takes the band table's state, band_sel 1 at 2.2 GHz.

Other figures of the same run, all in the band table's state at 2.2 GHz (band_sel 1):

| Figure | tt | ss_hot | ss_cold | ff_hot | sf_cold | Source |
|---|---|---|---|---|---|---|
| VDDH power at full code (mW) | 283.2 | 155.3 | 160.3 | 392.6 | 282.2 | extracted array and switches |
| VDDL power at full code (mW) | 95.1 | 63.5 | 59.5 | 142.2 | 65.2 | extracted array and switches |
| Output over all supply power, full code (%) | 26.9 | 19.4 | 23.1 | 25.9 | 30.9 | extracted array and switches |
| Output at code 128 (dBm) | 15.78 | 10.68 | 11.46 | 18.14 | 15.20 | extracted array and switches |
| Output over all supply power, code 128 (%) | 15.2 | 8.6 | 10.3 | 17.3 | 15.3 | extracted array and switches |
| Model output at full code (dBm) | 20.12 | 16.29 | 17.07 | 21.43 | 20.37 | model |
| LSB weights 1, 2, 4, 8 (LSB of the first MSB cell) | 1.004, 2.010, 4.022, 8.018 | 1.011, 2.009, 4.025, 8.005 | 1.015, 2.010, 4.022, 7.994 | 1.004, 2.011, 4.024, 8.026 | 1.008, 2.008, 4.021, 8.000 | model table |

The lv peak splits as 1.299 and 1.293 V in the cell drivers, 1.292 V in the clock tapers and 1.253 and 1.245 V in the unit-cell switches (-40 C and 85 C). In the wrong band state (misuse bench) the hv peak is 4.034 V at -40 C and 3.644 V at 85 C. With the carrier stopped high at full code (stopped bench) VDDH draws 287 mA at -40 C and 251 mA at 85 C, and the peaks are 2.889 V hv and 1.292 V lv.

The band bench gives these full-code figures in the band table's state, and the band_other bench the other state at the two points beside the crossover. The tt row comes from the CI run named under Results, the slow corners from `make band-slow` on commit 5f75f5d for band and on 953cc90 for band_other, whose runs are the same on both commits (reltol 1e-3 at both its points), both with the cell array and both switches extracted. Each point is measured once its output has settled and read again at least 15 ns later: the largest change is 0.010 dB at tt, 0.018 dB at ss_hot and 0.019 dB at ss_cold (settle_db).

| Carrier (GHz) | 1.7 | 1.9 | 2.1 | 2.3 | 2.5 | 2.7 | Ripple |
|---|---|---|---|---|---|---|---|
| band_sel | 1 | 1 | 1 | 1 | 0 | 0 | |
| tt, output (dBm) | 19.90 | 20.15 | 20.17 | 19.94 | 19.89 | 19.55 | 0.617 dB |
| tt, drain efficiency (%) | 33.1 | 36.2 | 36.6 | 34.8 | 36.0 | 33.3 | |
| ss_hot, output (dBm) | 16.69 | 16.91 | 16.58 | 15.90 | 15.99 | 14.95 | 1.96 dB |
| ss_hot, drain efficiency (%) | 27.6 | 30.0 | 28.7 | 25.4 | 27.6 | 23.2 | |
| ss_cold, output (dBm) | 17.45 | 17.71 | 17.39 | 16.67 | 16.55 | 15.23 | 2.49 dB |
| ss_cold, drain efficiency (%) | 31.3 | 34.6 | 33.3 | 29.5 | 31.0 | 25.4 | |

In the other state, 2.3 GHz gives 20.08 dBm at tt (band_sel 0) and 2.5 GHz 19.51 dBm (band_sel 1). At 2.3 GHz band_sel 0 gives more than the table's band_sel 1 at every corner run: 20.08 against 19.94 dBm at tt, 16.72 against 15.90 dBm at ss_hot and 17.37 against 16.67 dBm at ss_cold. So on transistors the two states cross below 2.3 GHz, the band table's edge, which comes from the network's AC design. At 2.5 GHz the table's band_sel 0 gives more at every corner run (band_sel 1: 14.97 dBm at ss_hot, 15.66 dBm at ss_cold).

The specification's 16 dBm over the band is met at tt. At the slow corners it is not: the output falls below 16 dBm at 2.7 GHz at ss_cold (15.23 dBm), and at 2.3, 2.5 and 2.7 GHz at ss_hot (15.90, 15.99 and 14.95 dBm).

## Curves

The curves are drawn by `tools/datasheet_plots.py` (`make plots`) from the CI run named under Results and from doc/yield.csv, and the layout pictures by `tools/layout_png.py`.

Output power and drain efficiency at full code against the carrier, in the band table's state and in the other state beside the crossover (band and band_other benches, tt, extracted):

![Output and efficiency against frequency](band.png)

AM-AM and AM-PM at 2.2 GHz, tt: the model at every code and the transistor table it was built from:

![AM-AM and AM-PM](am_am_pm.png)

The code staircase at 2.2 GHz, tt, transistors (extracted) against the model:

![Code staircase](staircase.png)

The 15 carry DNL values of each of the 40 mismatch seeds at ss_cold on the extracted array (`make yield`, doc/yield.csv):

![Carry DNL over 40 seeds](dnl.png)

The yield run (the two commands of `make yield` on the drawn array of commit 28114a8, whose extraction equals the present one; extracted array, ss_cold, seeds 1 to 40) passed 38 of 40 seeds against the 0.5 LSB of the dnl row. Seed 10 read 0.591 LSB at the carry to code 240 and seed 31 read 0.574 LSB at the carry to code 32. The carries centre on -0.25 LSB with a spread of 0.10 LSB, because the binary cells together deliver about 15.3 LSB against the first MSB cell's 16 at ss_cold, so a carry step is short by about a quarter of an LSB before mismatch. That run predates the replica bias, the keeper and the resized LSB dummies, which centred the carries (doc/notes/dnl-yield-carry-offset.md), and it was not repeated on the present netlists.

The drawn cell array (common-centroid MSB segments, mirrored halves) and the tertiary switch with its level shifter:

![Cell array](cell_array.png)

![Tertiary switch](tertiary_switch.png)

![Trap switch](trap_switch.png)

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
| Network values | Cd 6.2 or 3.4 pF switched, Ct 2.5 or 0.6 pF, kps 0.74, kst 0.51, kpt 0.29, Lt/Ls about 0.25 (Section III) | primary 2.37 nH, secondary 3.93 nH, tertiary 7.21 nH (Lt/Ls 1.83), kps 0.80, kst 0.58, kpt 0.20, Cd 1.86 pF fixed, Co 0.45 pF, Ct 0.64 pF a half switched, Q = 12 on every winding | a 39-ohm differential drain load at 2.2 GHz, the band within 0.7 dB at tt in AC, and the 3f, 5f and 7f drain impedances within 0.3 of the fundamental's over the band in the serving state (doc/notes/network-trap.md) |
| Harmonic termination | a switched L-C trap with a transmission zero near 4 GHz in each sub-DPA (Section IV) | a differential series trap across the drains, Ln 0.34 nH a half outside the core and Cn 1.45 pF a half in the trap switch cell, with a 1.95 pF capacitor from each switch node to vss; zero at 7.2 GHz closed and 9.5 GHz open | closing the tertiary alone moved the drain resonance too little to flatten the band, because the 50-ohm load dominates the secondary loop; the switched trap moves the drain reactance, as in the original, and holds the third harmonic in both states |
| Trap switch | part of the switched trap (Section IV) | a 440 um sg13_hv switch between the two Cn halves, with its own buffered level shifter, driven by band_sel with the tertiary switch | 220 um read 17.6 ohms closed at ss and 85 C, over the 9.44 ohms that the network assumes (doc/notes/trap-switch-closed-resistance.md) |
| Winding coupling | kps 0.74 (Section III) | kps 0.80 | the band and the passive efficiency need it; 0.80 is at the top of what stacked windings reach and is a modelling assumption with no field solution behind it |
| Tertiary switch | single thick-oxide transistor | an 800 um sg13_hv switch with a cross-coupled static level shifter of hv devices and a buffer on each output | the switch must reach 9 ohms at ss and 85 C, and the shifter's hv devices take VDDH on every node |

## What is not modelled

Supply, ground and substrate coupling are not modelled: the supplies are ideal sources and the substrate is one node. The code-zero figure therefore counts only the leakage through the disabled cells and their drivers, and a drawn macro on a real supply will read higher.

The transformer and the trap inductors are lumped coils with Q = 12 on every winding at the carrier, outside the drawn core. The couplings kpp and ktt between half-windings are estimates, and kps = 0.80 between primary and secondary is an assumption at the top of what stacked windings reach. No field solution stands behind any of them.

The overstress rows cover every transistor of the channel, the clock tapers and cell drivers included, each between its own terminals. The encoder's standard cells, which drive the enable pins, are outside them.

## Open rows

One row of the specification is not met. It stays open in signoff/pending with its best figure:

| Row | Best figure | Where it misses | Record |
|---|---|---|---|
| overstress_hv | 4.008 V (3.615 V at 85 C, met) | ff_hot at -40 C, cascode of LSB cell b0 after a step from code 0 to 255 at 2.31 GHz, band_sel 0 | doc/notes/overstress-hv-drain-peak.md, doc/notes/network-trap.md |

At ff and -40 C the cells pull the drains almost to 0 V, so the drain peak sits near twice VDDH, the even harmonics that the two halves draw in common mode add 0.2 to 0.4 V, and a code step adds up to 0.45 V in the first cycle after it. The cascode's source sits near 0.85 V at that peak, so the cascode sees about 4 V. Three trap networks were run on transistors and none brought the steady drain under the 4.45 V the row needs.

The macro holds about 448,000 um2 of MIM (the clock-taper rails 298,000 um2, the driver rails 77,000 um2, the bias 67,000 um2, the switches 5,400 um2 and the vcas cancellation 1,100 um2, summed from the netlists), and the output network another 16,000 um2 for Cd, Co and the centre-tap decoupling. That is about 2.6 times the kit's recommended MIM for a whole chip. Moving the rail decoupling to MOS capacitors waits for the drawing of the drivers, tapers and bias. Every MIM device is within the kit's 75 x 75 um.
