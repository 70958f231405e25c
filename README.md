# Brovane

Brovane is a polar digital power amplifier (DPA) macro for IHP SG13G2. It is one differential channel with an 8-bit amplitude code, 15 thermometer MSB cells and 4 binary LSB cells on each half, and it is meant as the final stage of a sub-3 GHz transceiver, at least 16 dBm into 50 ohms from 1.7 to 2.7 GHz. Every enabled cell is switched by the phase-modulated carrier, so the drains carry the carrier with an amplitude set by the code. A centre-tapped transformer combines the two halves into the 50-ohm load. A tertiary coil, coupled to the secondary and closed by a switched capacitor, moves the effective secondary inductance and so the band: band_sel = 1 closes the switch for the low band (1.7 to 2.3 GHz), band_sel = 0 opens it for the high band (2.1 to 2.7 GHz).

The design adapts the 40-nm DPA of "A CMOS Wideband Watt-Level 4096-QAM Digital Power Amplifier Using Reconfigurable Power-Combining Transformer" (Sections II to IV) to one channel on SG13G2. Its limits are those of the specification, held in `signoff/brovane.limits.toml`.

## Block diagram

```
 clk_p --50R--> clock_driver --+                                   VDDH (centre tap)
 clk_n --50R--> clock_driver --+                                        |
                               v                                  +-----+------+
 en_t[14:0], en_b[3:0] --> 38 x cell_driver --> cell_array --d_p/d_n--| primary    |
                                                   ^  (2 x 19 cells)  | secondary  +-- Co -- out -- 50R
                                    cascode_bias --+ vcas             | tertiary   +-- t_p/t_n -- tertiary_switch <-- band_sel
                                                                      +------------+   (Ct, hv switch, level_shifter)
                                                                      output_network
```

## Results

The cell array and the tertiary switch are drawn (layout/), and every bench simulates them from their extractions: the array from Magic's capacitance extraction with its fingers merged back into devices (`make extract`), the tertiary switch and its level shifter from Magic's. The drivers, clock tapers and cascode bias are schematics with estimated wire loads, which is why signoff labels the figures "schematic". The figures below come from the clean-clone CI run of commit 0de0925 (`bash .ci/run` with an empty HOME, `signoff run signoff/brovane.toml`, 1873 s of wall time on 8 cores, 156.5 CPU minutes), and `tools/results_table.py` wrote the table from that run's values. The transistor figures are identical, to the digits printed, to those of the two CI runs of the previous revision, with the same fixed mismatch seeds. The model rows come from the real-number model built from the same run's table at each corner; the encoder rows have no corner and stand in the tt column.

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

At tt the full-code output is 20.07 dBm with 37.5% drain efficiency, 271.0 mW from VDDH and 89.5 mW from VDDL, and code 128 gives 15.19 dBm. The model reads the full-code output within 0.047 dB of the transistors at every corner, and the 256-QAM EVM after lookup predistortion is -49.2 dB at worst (ff_hot). The band bench gives the better state's output from 18.38 dBm (2.7 GHz) to 20.09 dBm (2.1 GHz), and the two tertiary states differ by 0.25 dB or less at every point, so the tertiary does not yet move the band. The stress figures are the cascode Vds (hv) and the switch Vds or Vgs (lv) at ff_hot, -40 C then 85 C. With band_sel matching the carrier the cascode peaks at 3.66 V (1.7 GHz, closed state, -40 C); the 3.80 V comes from 1.7 GHz in the open state. The upstream logic (clock tapers and NAND2 gates, outside the overstress rows) peaks at 1.452 V against its 1.32 V rail at -40 C. The encoder's routed design has 1.211 ns of setup slack (slow corner) and 0.145 ns of hold slack (fast corner) with the 5% derate. The datasheet (`doc/datasheet.md`) holds the same table with the curves.

The two drawn blocks pass their own configurations in the same run: `signoff/cell_array.toml` (drc, lvs, pex, the LSB weights over five mismatch samples at three corners, and the missing-via fault caught by lvs) and `signoff/tertiary_switch.toml` (drc, lvs, pex, and the closed switch's series resistance at four corners, 9 ohms or less). The faults check of brovane.toml passes with its three faults: the level shifter's swapped gates (caught by startup), the LSB2 and LSB4 cells swapped (lsb_weights read 2.05 LSB) and the thermometer decode off by one (the encoder bench counted 481 failures).

The sizes, and the attempts to meet the slow-corner rows, are in `doc/load_line.md`. Every design failure met on the way has a note in `doc/notes/`.

### Crossed corners

The short benches and the channel were run once, outside CI, at corners that cross the locked ones: ff at 85 C and at -40 C with the low supplies (1.8 V, 1.08 V), ss at 85 C with the fast passives (bcs), and ff at 85 C and 2.2 V with the slow passives (wcs). These runs were made on the revision before the present network and tertiary switch, with `signoff sim benches/crossing.toml BENCH` (that configuration holds the crossed corners and is not part of `make test`). Every block worked there. Start-up settled in 20 to 33 ns, the function row held (last step 0.48 to 0.91) and code zero stayed under -101 dBc. The output and efficiency at ss with fast passives (14.49 dBm, 21.1%) missed like the locked slow corners. The closed 400 um tertiary switch measured 11.9 ohms at ss and 85 C, over its own 9-ohm row, so its configuration gained an ss_hot corner and the switch is now 800 um wide, which meets that row.

### CPU time

CPU seconds of each run in the same CI run, as each bench prints them (`cpu_s`). The whole run took 155.6 CPU minutes of user time and 0.9 of system time (the `.ci/run` log), under the 180 of the budget, and no run took over 20 CPU minutes; the longest was the band run at 997 s. The runs took 5 to 15% more CPU time than the same runs in the CI runs of the previous revision, with the same decks. A second clean-clone CI run, of commit 892f0bf (which adds only documents, plots, the pending list's closed parts and the results table's tests), gave the same results table and exited 0, but took 173.1 CPU minutes of user time and 1.0 of system time (2067 s of wall time): the same decks ran 10 to 15% slower again, with the band run at 1141 s, the dnl runs at 1091 and 1088 s and the stress runs at 1087 and 1022 s. The CPU time of one deck varies by that much from run to run on this machine, so the margin under the 180-minute budget and the 20 minutes a run is small, and the band, dnl and stress runs are the first to cut if it shrinks.

| Bench | tt | ss_hot | ss_cold | ff_hot | sf_cold |
|---|---|---|---|---|---|
| channel (ngspice, model and EVM) | 561 | 366 | 420 | 634 | 517 |
| dnl, two seeds | | | 970, 956 | | |
| band | 997 | | | | |
| stress, -40 and 85 C | | | | 917, 891 | |
| startup, four supply combinations | 27.0 to 50.0 | 25.1 to 29.6 | 27.5 to 31.3 | 28.8 to 38.1 | 36.0 to 44.5 |
| encoder (no corner) | 0.2 | | | | |
| flow (no corner) | 82 | | | | |
| startup under the planted level-shifter fault | 30.7 to 38.4 | 28.2 to 34.6 | 31.9 to 40.4 | 25.4 to 30.4 | 25.0 to 28.9 |
| channel under the planted LSB swap | 448 | | | | |
| encoder under the planted decode fault | 0.3 | | | | |
| cell_array_dc, five seeds | 4.2 to 5.0 | | 4.3 to 5.7 | 3.9 to 5.4 | |
| tertiary_switch_dc | 15.0 | 21.2 | 16.3 | 19.2 | |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| clk_p, clk_n | in | VDDL | Phase-modulated carrier, differential, from 50 ohms |
| en_t0 to en_t14 | in | VDDL | Thermometer enables of the MSB cells |
| en_b0 to en_b3 | in | VDDL | Binary enables of the LSB cells (1, 2, 4 and 8 LSB) |
| band_sel | in | VDDL | 1 closes the tertiary switch (Ct in, low band) |
| d_p, d_n | inout | VDDH | Drains, to the primary ends |
| t_p, t_n | inout | | Tertiary winding ends |
| vddh | supply | 1.8 to 2.2 V | Primary centre tap, cascode divider and level shifter |
| vddl | supply | 1.08 to 1.32 V | Clock and cell drivers, level-shifter input |
| vss | ground | | Sources and substrate |

The code maps to the enables as follows: en_t[i] is high when code[7:4] > i, and en_b[j] is code[j]. The amplitude encoder (`rtl/amplitude_encoder.sv`) registers the code at 250 MHz and makes this mapping, and every enable comes straight from one of its flip-flops. Its pins and the model's use are in `doc/datasheet.md`.

## Getting started

You need the tools below on the PATH. On a fresh machine two commands do all the set-up and checking:

```
make        # netlist the cells, draw and extract the layouts, run the channel at the typical corner
make test   # the same set-up, the schedule check and the project's tests, then signoff on every configuration
```

`.ci/run` installs what is missing and runs `make test`, and prints the wall time of the whole run.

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
| `cells/` | Leaf cells as xschem schematics: clock_driver, cell_driver, unit_cell, cascode_bias, level_shifter, tertiary_switch |
| `spice/cell_array.spice` | 2 x 19 cells. An MSB cell is four unit_cell instances of four fingers on each half, LSB cells have 8, 4, 2 and 1 fingers with dummy gate loads of 11, 16, 18 and 18 fingers, which match an MSB driver's load |
| `spice/channel.spice` | The macro: clock tapers, 38 cell drivers, the array, the cascode bias and the tertiary switch |
| `spice/output_network.spice` | Coupled-coil transformer with Q = 12 on every winding at the carrier, Cd, Co and the centre-tap decoupling |
| `layout/` | Magic Tcl scripts of the cell array and the tertiary switch (`make layout` writes build/layout/), with every size on the first lines |
| `benches/` | ngspice decks (channel, dnl, band, stress, startup, network_ac, load_line and the two blocks' own), the common fixture, `stimulus.py` and its generated schedules, `measure.py` |
| `model/` | The real-number model `brovane_model.sv`, its code sweep `codes_tb.sv`, the 256-QAM EVM script `evm.py` and the typical table `tables/tt.table` (written by the channel bench at tt and copied by `make model-table`) |
| `rtl/` | The amplitude encoder, its self-checking bench around the model, its reset test and `run_encoder_bench.py` |
| `flow/` | The encoder's stock OpenROAD flow: `config.mk`, the SDC, its Tcl hooks and `run_flow.py`, which routes the encoder and times it at the slow and fast Liberty corners with a 5% derate |
| `tools/` | `network_search.py` (network values by AC nodal analysis), `merge_fingers.py` (merges the extracted array's fingers), `layout_png.py` (layout pictures), `dnl_yield.py` (the yield table of `make yield`), `datasheet_plots.py` (the datasheet curves) |
| `tests/` | Tests of the measurement and the finger merge, and the planted faults in `tests/faults/` |
| `signoff/` | `brovane.toml`, the locked `brovane.limits.toml`, `cell_array.toml`, `tertiary_switch.toml` and `pending` |
| `doc/` | `datasheet.md` with its curves, `yield.csv`, `load_line.md`, `design_review.rst`, the layout pictures and `notes/`, one note for each design failure met, with its cause and fix |

![Cell array](doc/cell_array.png)

![Tertiary switch](doc/tertiary_switch.png)

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| channel | A command (`benches/channel.py`): codes 0, 1, 2, 4, 8, 16, 32, ..., 240, 255 at 2.2 GHz with band_sel = 1, each code 3 settling and 2 measured carrier cycles, then 255 with band_sel = 0 after 10 cycles, then code 0 for 4 cycles and a step to 255 with 5 cycles after it; then the model table from that run, the model in Icarus at every code, and the EVM on the model | pout_dbm, de_pct, code0_dbc, ptotal_mw, pvddh_mw, pvddl_mw, de128_pct, step_ratio_min, vcas_step_mv, pout_CODE_dbm, lsbW_weight_lsb, lsb_weight_err_lsb, model_pout_dbm, model_error_db, evm_db |
| encoder | A command with no corners (`rtl/run_encoder_bench.py`): the encoder drives the model at its typical table through every code and both reset states, and the reset test starts from unknown state | failures, unknown_outputs |
| flow | A command with no corners (`flow/run_flow.py`): the stock flow from RTL to routed GDS, then OpenSTA at the slow and the fast Liberty corner, each alone, with a 5% derate | setup_slack_ns, hold_slack_ns, drc_violations |
| dnl | Codes 0, 15, 16, 31, ..., 239, 240, 8 settling cycles for 16m-1 and 6 for the carry 16m, 2 measured cycles each | dnl_max_lsb, dnl_worst_code, dnl_CODE_lsb, vcas_pair_mv |
| band | Full code at 1.7, 1.9, 2.1, 2.2, 2.3, 2.5 and 2.7 GHz in both states, 10 settling and 2 measured cycles | ripple_db, p_MHZ_sSTATE_dbm, de_MHZ_sSTATE_pct, best_MHZ_dbm |
| stress | Full code at 1.7, 2.2 and 2.7 GHz in both states, code 128, a step from code 0 to 255 at cycle 6, 20 cycles a run | hv_max_v, lv_max_v, logic_lv_max_v |
| startup | Level shifter, cascode bias and tertiary switch from power-up in both supply orders and both band_sel values, 600 ns | settle_ns |
| network_ac | AC design record of the output network at the seven band points, fundamental and third harmonic | rdiff, phase, Z at f and 3f, delivered power for a Thevenin and a current drive, efficiency, ripple_db, z3_ratio_max |
| load_line | DC sweep of one unit finger's drain | finger_ron_ohm, finger_i1v_ma, knee_v, knee_ma, vcas_v, gate_v |

The dwells are counts of carrier cycles, chosen from long-dwell runs of the same benches (16 settling and 4 measured cycles a code) on the extracted netlists, before the network of this revision was adopted. Against those runs the channel at tt read 0.008 dB more output, 0.21 points less drain efficiency and a last step 0.006 higher; the band's ripple read 1.437 against 1.424 dB, each point within 0.045 dB; and with 3 settling cycles on the carry the nominal dnl carries read 0.04 to 0.07 LSB less negative, so the carry window now settles 6 cycles. The channel at 5 corners, the dnl at 2 seeds, the band and the stress at 2 temperatures each take 5 to 15 CPU minutes a run.

Output amplitudes are lock-in I and Q integrals of the output over whole carrier cycles, taken by `benches/measure.py` from the waveform each deck writes. The step ratio and the DNL use phasor differences projected onto the direction of their staircase or segment, so a step that goes backwards is negative. Each bench prints its own CPU seconds (`cpu_s`).

## Model, encoder and EVM

The channel bench writes the model's table from its own transistor run at each corner: the output phasor at codes 0 and 16m, and the LSB weights measured at codes 1, 2, 4 and 8 as fractions of A(16) - A(0). The model (`model/brovane_model.sv`) adds an LSB's fraction of the local segment step at higher codes, and of the 224-to-240 step above code 240. The bench runs the model in Icarus at every code and prints the model's full-code output against the transistors' (model_error_db), the LSB weights in LSB (lsbW_weight_lsb) and their largest gap from the binary weights (lsb_weight_err_lsb, held to 0.5 LSB at tt by the project's own row lsb_weights). `model/evm.py` then computes 256-QAM EVM on the model's 256 codes after a static lookup predistortion: 4096 symbols with seed 1, root-raised-cosine shaping with a roll-off of 0.25 at 8 samples a symbol, the envelope peak mapped to the largest output, the inverse AM-AM and AM-PM from the model's codes and an ideal phase path, and the error over every sample after a least-squares complex gain (`python3 model/evm.py --help`).

The encoder bench drives the model through the encoder with the typical table (`model/tables/tt.table`) and checks the enables, the zero enables under reset and a rising model output at every code step. The reset test starts with every signal unknown and counts unknown encoder outputs after reset is asserted and after it is released. The flow script routes the encoder with the stock OpenROAD flow at both Liberty corners (slow 1.08 V 125 C, fast 1.32 V -40 C) and times the routed design with OpenSTA at each corner alone, with the flow's extracted parasitics and a 5% derate on cell and net delays. The flow's parasitics are its nominal extraction at both corners, so the 5% net derate is the only RC margin.

## Yield

`make yield` runs the dnl bench at ss_cold over 40 fixed mismatch seeds on the extracted array (`signoff sim ... --samples 40`), then `tools/dnl_yield.py` writes `doc/yield.csv` (seed, dnl_max_lsb, worst carry, pass or fail and the 15 carry DNL values) and prints the yield with the failing seeds. It takes about 9 CPU hours and stays outside CI. It was run once, as the target's two commands, on the drawn array of commit 28114a8, whose extraction is the present one line for line. The dnl deck and schedule are unchanged since; the fixture has since dropped its include of the schematic array, which signoff replaces with the extracted one in every run. Its seeds 1 and 2 read 0.397 and 0.393 LSB, as the dnl row does in CI. The table was written by the present `tools/dnl_yield.py` from that run's waveforms. It passed 38 of 40 seeds: seed 10 read 0.591 LSB at the carry to code 240 and seed 31 read 0.574 LSB at the carry to code 32. Every carry reads about 0.25 LSB negative on average, because the binary cells deliver about 1.8% more than their share at ss_cold; `doc/notes/dnl-yield-carry-offset.md` has the analysis.

## Open items

`signoff/pending` lists every row that is not met, with its best figure and reason. `make test` prints it at the end.
