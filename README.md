# Brovane

Brovane is a polar digital power amplifier (DPA) macro for IHP SG13G2. It is one differential channel with an 8-bit amplitude code, 15 thermometer MSB cells and 4 binary LSB cells on each half, and it is meant as the final stage of a sub-3 GHz transceiver, at least 16 dBm into 50 ohms from 1.7 to 2.7 GHz. Every enabled cell is switched by the phase-modulated carrier, so the drains carry the carrier with an amplitude set by the code. A centre-tapped transformer combines the two halves into the 50-ohm load. The band is moved by two switched capacitors that band_sel drives together: a tertiary coil, coupled to the secondary and closed by a switched capacitor, and a differential third-harmonic trap across the drains (an inductor outside the core in series with a switched capacitor inside it). band_sel = 1 closes both for the low band (1.7 to 2.3 GHz), band_sel = 0 opens both for the high band (above 2.3 GHz to 2.7 GHz), and every figure is given in that band table's state.

The design adapts the 40-nm DPA of "A CMOS Wideband Watt-Level 4096-QAM Digital Power Amplifier Using Reconfigurable Power-Combining Transformer" (Sections II to IV) to one channel on SG13G2. Its limits are those of the specification, held in `signoff/brovane.limits.toml`.

Every row of the specification is met in the CI run under Results except the hv overstress (4.008 V at ff and -40 C against 3.63 V), which stays open in `signoff/pending` with its attempts. Band flatness is met at tt on transistors (0.617 dB with the trap, 1.37 dB before it). Output power and drain efficiency are met at 2.2 GHz in the band table's state at every corner (16.27 dBm and 27.3% at ss_hot), and every lv device stays within 1.32 V in every stress condition (1.299 V). The specification's 16 dBm over the band is met at tt by the band bench. At the slow corners (`make band-slow` on 5f75f5d, extracted array and switches, in the datasheet) it is not: the output falls below 16 dBm at 2.7 GHz at ss_cold (15.23 dBm), and at 2.3, 2.5 and 2.7 GHz at ss_hot (15.90, 15.99 and 14.95 dBm).

## Block diagram

```
 clk_p --50R--> clock_driver --+                                   VDDH (centre tap)
 clk_n --50R--> clock_driver --+                                        |
                               v                                  +-----+------+
 en_t[14:0], en_b[3:0] --> 38 x cell_driver --> cell_array --d_p/d_n--| primary    |
                                                   ^  (2 x 19 cells)  | secondary  +-- Co -- out -- 50R
                                    cascode_bias --+ vcas             | tertiary   +-- t_p/t_n -- tertiary_switch <-- band_sel
                                                                      | Ln (trap)  +-- n_p/n_n -- trap_switch <-- band_sel
                                                                      +------------+   (Ct or Cn, hv switch, level_shifter)
                                                                      output_network
```

## Results

The cell array, the tertiary switch and the trap switch are drawn (layout/), and every bench simulates them from their extractions: the array from Magic's capacitance extraction with its fingers merged back into devices (`make extract`), each switch and its level shifter from Magic's. The clock tapers, cell drivers and cascode bias are schematics with estimated wire loads, and the Source column says so for each row, as signoff's notes give it. The figures come from the clean-clone CI run of commit 44ce63c (`bash .ci/run` with an empty HOME, `signoff run` on every configuration, 3301 s of wall time on 8 cores), and `tools/results_table.py` wrote the table from that run's report.json. It takes each status from signoff's report and judges nothing itself. The model rows come from the real-number model built from the same run's table at each corner, and the encoder rows have no corner and stand in the tt column. Every row is judged in the band table's state (band_sel 1 at 2.2 GHz).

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

At tt the full-code output is 20.08 dBm with 36.0% drain efficiency, 283.2 mW from VDDH and 95.1 mW from VDDL, and code 128 gives 15.78 dBm. Output over all supply power is 26.9% at full code and 15.2% at code 128 (total_eff_pct and total_eff128_pct). The model reads the full-code output within 0.036 dB of the transistors at tt, and the 256-QAM EVM after lookup predistortion is -49.2 dB at worst (ff_hot). The vcas excursion at a step from code 0 to 255 is -17.0 mV at tt (vcas_step_mv, a small rise). The two dnl seeds read 0.247 and 0.221 LSB. The band bench gives 19.55 to 20.17 dBm over the six points in the band table's state at tt, each read again at least 15 ns later within 0.010 dB (settle_db; 0.006 dB for the two points of band_other). The hv peak is the cascode of LSB cell b0 at ff and -40 C after a step from code 0 to 255 at 2.31 GHz with band_sel 0 (4.008 V), and 3.615 V at 85 C. The lv peak is 1.299 V in a cell driver's output stage, with the unit-cell switches at 1.253 V. In the state that the band table does not give 1.7 and 2.7 GHz the cascode reaches 4.034 V at -40 C (the stretch row hv_wrong_state), which is why the band table is an absolute-maximum condition. With the carrier stopped high at full code the channel draws 287 mA from VDDH at ff and -40 C (251 mA at 85 C), and every device stays within its limit (2.89 V hv, 1.292 V lv). Code zero reads -63.7 to -65.7 dBc.

The three drawn blocks pass their own configurations in the same run: `signoff/cell_array.toml` (drc, lvs, pex, the LSB weights over five mismatch samples at three corners, and the missing-via fault caught by lvs), `signoff/tertiary_switch.toml` and `signoff/trap_switch.toml` (drc, lvs, pex, and each closed switch's series resistance at four corners, 9 and 9.44 ohms or less). The faults check of brovane.toml passes with its three faults: the level shifters' swapped gates (caught by startup from the latch nodes, behind the buffers), the LSB2 and LSB4 cells swapped (lsb_weights) and the thermometer decode off by one (the encoder bench).

The trap, the network search, the cascode bias, the keeper, the drivers and the carry fix each have a note in `doc/notes/` (network-trap, trap-switch-closed-resistance, cell-driver-stack-node, replica-cascode-bias, lv-keeper, cells-logic-overstress-local-rails, dnl-yield-carry-offset), and the load line of the unit finger is in `doc/load_line.md`.

### Crossed corners

The short benches and the channel were run once, outside CI, at corners that cross the locked ones: ff at 85 C and at -40 C with the low supplies (1.8 V, 1.08 V), ss at 85 C with the fast passives (bcs), and ff at 85 C and 2.2 V with the slow passives (wcs). These runs were made on a revision before the trap, the present network and the present tertiary switch, and were not repeated on this one, with `signoff sim benches/crossing.toml BENCH` (that configuration holds the crossed corners and is not part of `make test`). Every block worked there. Start-up settled in 20 to 33 ns, the function row held (last step 0.48 to 0.91) and code zero stayed under -101 dBc. The output and efficiency at ss with fast passives (14.49 dBm, 21.1%) missed like the locked slow corners. The closed 400 um tertiary switch measured 11.9 ohms at ss and 85 C, over its own 9-ohm row, so its configuration gained an ss_hot corner and the switch is now 800 um wide, which meets that row.

### CPU time

CPU seconds of each run in the same CI run, as each bench prints them (`cpu_s`). `.ci/run` first times the reference deck (`benches/reference.sp`, 12 ns of the channel at full code at tt with KLU and reltol 1e-4) on the quiet machine, 222.8 CPU-s in that run, and states the run in multiples of it (`tools/cpu_budget.py`). The test command took 15,162 CPU-s, 68.1 times the reference, over the budget of 60 times and the aim of 50. The longest run, the band bench, took 1613 CPU-s, 7.2 times the reference, within the 8 times allowed for one run. The budget of the whole run is not met in this revision. The stress bench (2912 CPU-s for both temperatures), the channel (2445 at five corners), the dnl (2294), the band benches (2093), the start-up runs under the planted level-shifter fault (1784) and the start-up runs themselves (1639) take most of it. The band benches read every point once settled and again at least 15 ns later, 151 ns of simulated time for band and 51 ns for band_other.

| Bench | tt | ss_hot | ss_cold | ff_hot | sf_cold |
|---|---|---|---|---|---|
| channel (ngspice at reltol 1e-3, model and EVM) | 496 | 487 | 486 | 473 | 504 |
| dnl, two seeds (reltol 1e-3) | | | 1149, 1145 | | |
| band (reltol 1e-3, 2.7 GHz at 1e-4) | 1613 | | | | |
| band_other (reltol 1e-3) | 480 | | | | |
| stress, -40 and 85 C | | | | 1516, 1397 | |
| misuse, -40 and 85 C | | | | 327, 326 | |
| stopped, -40 and 85 C | | | | 106, 106 | |
| startup, four supply combinations | 57 to 95 over all corners | | | | |
| encoder (no corner) | 0.6 | | | | |
| flow (no corner) | 106 | | | | |
| startup under the planted level-shifter fault | 78 to 98 over all corners | | | | |
| channel under the planted LSB swap | 495 | | | | |
| encoder under the planted decode fault | 0.7 | | | | |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| clk_p, clk_n | in | VDDL | Phase-modulated carrier, differential, from 50 ohms. Each pin is terminated in 2.6 kohm inside the macro |
| en_t0 to en_t14 | in | VDDL | Thermometer enables of the MSB cells. Each enable pin drives a divider of about 20 kohm and a cap_cmim to vcas (100 fF) |
| en_b0 to en_b3 | in | VDDL | Binary enables of the LSB cells (1, 2, 4 and 8 LSB), with the same divider and the binary fraction of the vcas capacitor |
| band_sel | in | VDDL | From the encoder's band_sel output. 1 closes the tertiary switch (Ct in, low band) and the trap switch. The pin drives each switch's level-shifter input (about 43 fF) |
| d_p, d_n | inout | VDDH | Drains, to the primary ends |
| t_p, t_n | inout | | Tertiary winding ends |
| vddh | supply | 1.8 to 2.2 V | Primary centre tap, cascode bias and level shifter |
| vddl | supply | 1.08 to 1.32 V | Clock and cell drivers, level-shifter input |
| vss | ground | | Sources and substrate |

The code maps to the enables as follows: en_t[i] is high when code[7:4] > i, and en_b[j] is code[j]. The amplitude encoder (`rtl/amplitude_encoder.sv`) registers the code at 250 MHz and makes this mapping, and every enable and band_sel come straight from one of its flip-flops. It also registers the requested band (band_request) and changes band_sel only while every enable is low (Model, encoder and EVM). Its pins and the model's use are in `doc/datasheet.md`.

## Getting started

You need the tools below on the PATH. On a fresh machine two commands do all the set-up and checking:

```
make        # netlist the cells, draw and extract the layouts, run the channel at the typical corner
make test   # the same set-up, the schedule check and the project's tests, then signoff on every configuration
```

`.ci/run` installs what is missing, times the reference deck, runs `make test`, and prints the wall time of the whole run and its CPU time as multiples of the reference deck.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on `signoff/pending`. |
| ngspice 45 | every bench |
| xschem | netlisting the leaf cells (`make netlists`) |
| Magic | drawing the layouts (`make layout`) and extracting the array (`make extract`, through `signoff extract`) |
| python3 with numpy, pytest | the lock-in measurement (`benches/measure.py`), the channel bench (`benches/channel.py`), the EVM script, the schedule generator and the tests |
| Icarus Verilog 13 | the real-number model in the channel bench, the encoder bench and its reset test |
| Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` | the encoder's flow (`flow/run_flow.py`) |
| matplotlib | the datasheet curves (`make plots`), outside CI |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models and xschem symbols |

## Design files

| Path | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics: clock_driver, cell_driver, unit_cell, cascode_bias, level_shifter, tertiary_switch, trap_switch |
| `spice/cell_array.spice` | 2 x 19 cells. An MSB cell is four unit_cell instances of four fingers on each half, LSB cells have 8, 4, 2 and 1 fingers with dummy gate loads of 11, 16, 18 and 18 fingers, which match an MSB driver's load |
| `spice/channel.spice` | The macro: clock tapers, 38 cell drivers, the array, the cascode bias, the tertiary switch and the trap switch |
| `spice/output_network.spice` | Coupled-coil transformer with Q = 12 on every winding at the carrier, Cd, Co and the centre-tap decoupling |
| `layout/` | Magic Tcl scripts of the cell array, the tertiary switch and the trap switch (`make layout` writes build/layout/), with every size on the first lines |
| `benches/` | ngspice decks (channel, dnl, band, band_other, stress, startup, network_ac, load_line and the two blocks' own), the common fixture, `stimulus.py` with its two deck templates and its generated schedules and decks, `measure.py` |
| `model/` | The real-number model `brovane_model.sv`, its code sweep `codes_tb.sv`, the 256-QAM EVM script `evm.py` and the typical table `tables/tt.table` (written by the channel bench at tt and copied by `make model-table`) |
| `rtl/` | The amplitude encoder, its self-checking bench around the model, its reset test and `run_encoder_bench.py` |
| `flow/` | The encoder's stock OpenROAD flow: `config.mk`, the SDC, its Tcl hooks and `run_flow.py`, which routes the encoder and times it at the slow and fast Liberty corners with a 5% derate |
| `tools/` | `network_search.py` (network values by AC nodal analysis), `merge_fingers.py` (merges the extracted array's fingers), `layout_png.py` (layout pictures), `dnl_yield.py` (the yield table of `make yield`), `datasheet_plots.py` (the datasheet curves) |
| `tests/` | Tests of the measurement and the finger merge, and the planted faults in `tests/faults/` |
| `signoff/` | `brovane.toml`, the locked `brovane.limits.toml`, `cell_array.toml`, `tertiary_switch.toml`, `trap_switch.toml` and `pending` |
| `doc/` | `datasheet.md` with its curves, `yield.csv`, `load_line.md`, `design_review.rst`, the layout pictures and `notes/`, one note for each design failure met, with its cause and fix |

![Cell array](doc/cell_array.png)

![Tertiary switch](doc/tertiary_switch.png)

![Trap switch](doc/trap_switch.png)

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| channel | A command (`benches/channel.py`): codes 0, 1, 2, 4, 8, 16, 32, ..., 240, 255 at 2.2 GHz in the band table's state (band_sel = 1), each code 3 settling and 2 measured carrier cycles, then code 0 for 4 cycles and a step to 255 with 5 cycles after it; then the model table from that run, the model in Icarus at every code, and the EVM on the model | pout_dbm, de_pct, code0_dbc, ptotal_mw, pvddh_mw, pvddl_mw, de128_pct, total_eff_pct, total_eff128_pct, step_ratio_min, vcas_step_mv, pout_CODE_dbm, lsbW_weight_lsb, lsb_weight_err_lsb, model_pout_dbm, model_error_db, evm_db |
| encoder | A command with no corners (`rtl/run_encoder_bench.py`): the encoder drives the model at its typical table through every code, band changes and both reset states, and the reset test starts from unknown state | failures, unknown_outputs |
| flow | A command with no corners (`flow/run_flow.py`): the stock flow from RTL to routed GDS, then OpenSTA at the slow and the fast Liberty corner, each alone, with a 5% derate | setup_slack_ns, hold_slack_ns, drc_violations |
| dnl | Codes 0, 15, 16, 31, ..., 239, 240 in the band table's state at 2.2 GHz, 8 settling cycles for 16m-1 and 6 for the carry 16m, 2 measured cycles each | dnl_max_lsb, dnl_worst_code, dnl_CODE_lsb, vcas_pair_mv |
| band | Full code at 1.7, 1.9, 2.1, 2.3, 2.5 and 2.7 GHz in the band table's state, one run a point from the full-code operating point: 15, 15, 16, 20, 25 and 31 settling cycles, 2 measured cycles, and the same 2 cycles again at least 15 ns later | ripple_db, settle_db, table_MHZ_dbm, table_MHZ_state, p_MHZ_sSTATE_dbm, de_MHZ_sSTATE_pct, settle_MHZ_sSTATE_db |
| band_other | The same at 2.3 and 2.5 GHz, beside the crossover, in the state that the band table does not give them | settle_db, p_MHZ_sSTATE_dbm, de_MHZ_sSTATE_pct, settle_MHZ_sSTATE_db |
| stress | In the band table's state: a step from code 0 to 255 after 3 cycles at 1.7, 2.2, 2.7 and 2.31 GHz and at 1.9 GHz (the worst harmonic carrier of band_sel 1), 14 cycles a run; at 2.3 GHz the same step followed by the encoder's band change to band_sel 0 and full code again; code 128 at 2.2 GHz for 17 cycles. Every sg13_hv and sg13_lv device of the channel, each between its own terminals, the bias replica and both band switches with their level shifters included | hv_max_v, lv_max_v, switch_lv_max_v, driver_lv_max_v, taper_lv_max_v |
| misuse | The stress runs at 1.7 and 2.7 GHz in the state that the band table does not give them | hv_max_v, lv_max_v and the three lv groups |
| stopped | clk_p held high and clk_n low while the code steps from 0 to 255 | hv_max_v, lv_max_v, the three lv groups, ivddh_ma |
| startup | Cascode bias, tertiary switch and trap switch, each switch with its own level shifter, from power-up in both supply orders and both band_sel values, 450 ns; every switch gate and both latch nodes of its shifter must settle at their rails | settle_ns |
| network_ac | AC design record of the output network with the trap at the band points, and the 3f, 5f and 7f drain-impedance ratios on a 10 MHz carrier grid with the worst carrier of each state | rdiff, phase, delivered power for a Thevenin and a current drive, efficiency, ripple_db, z3, z5 and z7 ratios, crossover_mhz |
| load_line | DC sweep of one unit finger's drain | finger_ron_ohm, finger_i1v_ma, knee_v, knee_ma, vcas_v, gate_v |

The stress, misuse and stopped decks are written by `benches/stimulus.py` from one template (`benches/stress.tmpl`) with the step sources, so their runs follow the band table there, and the band and band_other decks from another (`benches/band.tmpl`) with their schedules. The channel, dnl, band and band_other benches run at reltol 1e-3, each after a run at both tolerances, but for the band's 2.7 GHz point, which moved and runs at 1e-4; the others run at 1e-4 (doc/notes/solver-tolerance.md). Every transient deck uses the KLU solver.

The dwells are counts of carrier cycles. Those of the channel and dnl were chosen from long-dwell runs of the same benches (16 settling and 4 measured cycles a code) on the extracted netlists, before the network of this revision was adopted. Against those runs the channel at tt read 0.008 dB more output, 0.21 points less drain efficiency and a last step 0.006 higher, and with 3 settling cycles on the carry the nominal dnl carries read 0.04 to 0.07 LSB less negative, so the carry window now settles 6 cycles. Each band point starts from the full-code operating point with the carrier idle, and the clock tapers' local rail then sags with a time constant of about 2.1 ns as their current builds, by up to 48 mV at the slow corners, and the output follows it. The band benches' settling counts are the first cycles from which runs of 30 to 40 ns on the present netlists stayed within 0.02 dB of their last 8 ns (`benches/stimulus.py`), and every point is read again at least 15 ns later: the band_settling and band_other_settling rows hold that change (settle_db) to 0.05 dB at tt, and `make band-slow` prints it at the slow corners. In the CI run under Results the channel took about 8 CPU minutes a corner, the dnl about 19 a seed, the stress about 24 a temperature, the band about 27 and band_other about 8.

Output amplitudes are lock-in I and Q integrals of the output over whole carrier cycles, taken by `benches/measure.py` from the waveform each deck writes. The step ratio and the DNL use phasor differences projected onto the direction of their staircase or segment, so a step that goes backwards is negative. Each bench prints its own CPU seconds (`cpu_s`).

## Model, encoder and EVM

The channel bench writes the model's table from its own transistor run at each corner: the output phasor at codes 0 and 16m, and the LSB weights measured at codes 1, 2, 4 and 8 as fractions of A(16) - A(0). The model (`model/brovane_model.sv`) adds an LSB's fraction of the local segment step at higher codes, and of the 224-to-240 step above code 240. The bench runs the model in Icarus at every code and prints the model's full-code output against the transistors' (model_error_db), the LSB weights in LSB (lsbW_weight_lsb) and their largest gap from the binary weights (lsb_weight_err_lsb, held to 0.5 LSB at tt by the project's own row lsb_weights). `model/evm.py` then computes 256-QAM EVM on the model's 256 codes after a static lookup predistortion: 4096 symbols with seed 1, root-raised-cosine shaping with a roll-off of 0.25 at 8 samples a symbol, the envelope peak mapped to the largest output, the inverse AM-AM and AM-PM from the model's codes and an ideal phase path, and the error over every sample after a least-squares complex gain (`python3 model/evm.py --help`).

The encoder drives band_sel to the level shifters of the tertiary switch and the trap switch. A band change at full code would half-switch both switches, so the encoder holds the code at 0 for exactly 4 code periods (16 ns) around it. The enables fall at the first clock edge that sees the new band_request, band_sel follows one edge later after a whole period with every cell off, and the code returns three edges after that, once both switch gates have settled (within 6.3 ns). The bias of the switch nodes is still settling then (signoff/pending, switch_bias_settling). A request that changes again during the hold starts it over, so band_sel never moves with an enable high and the code always returns three periods after its last move. Reset clears every enable and sets band_sel to 1 (low band, the state of the channel bench and the model) at once, with or without the clock, so you should assert it with the code at 0 whenever band_sel may be 0.

The encoder bench drives the model through the encoder with the typical table (`model/tables/tt.table`) and checks the enables, the zero enables and band_sel = 1 under reset, and a rising model output at every code step. It checks the band changes after every clock edge: exactly 4 periods of zero enables, band_sel moving only after a whole period with them low, the code back three periods after band_sel moves, a request changed again during the hold or withdrawn before band_sel moves, a release from reset into the high band and 4000 clocks of random codes and requests. The reset test starts with every signal unknown and counts unknown encoder outputs, band_sel included, after reset is asserted and after it is released. The flow script routes the encoder with the stock OpenROAD flow at both Liberty corners (slow 1.08 V 125 C, fast 1.32 V -40 C) and times the routed design with OpenSTA at each corner alone, with the flow's extracted parasitics and a 5% derate on cell and net delays. The flow's parasitics are its nominal extraction at both corners, so the 5% net derate is the only RC margin.

## Yield

`make yield` runs the dnl bench at ss_cold over 40 fixed mismatch seeds on the extracted array (`signoff sim ... --samples 40`), then `tools/dnl_yield.py` writes `doc/yield.csv` (seed, dnl_max_lsb, worst carry, pass or fail and the 15 carry DNL values) and prints the yield with the failing seeds. A seed took about 17 CPU minutes at the dnl bench's reltol of 1e-3 in its tolerance run, so the run stays outside CI. `doc/yield.csv` holds the run made on the drawn array of commit 28114a8, with the divider bias and the previous LSB dummies. It passed 38 of 40 seeds: seed 10 read 0.591 LSB at the carry to code 240 and seed 31 read 0.574 LSB at the carry to code 32, and every carry read about 0.25 LSB negative on average. The LSB dummies now carry the Miller charge of a real switch, which centres the carries (doc/notes/dnl-yield-carry-offset.md). The 40-seed run was not repeated on the present netlists, with the replica bias, the keeper, the resized dummies and the trap, so `doc/yield.csv` does not describe them, and `signoff/pending` says so.

## Open items

`signoff/pending` lists every row that is not met, with its best figure and reason. `make test` prints it at the end.
