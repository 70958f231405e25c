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

Every figure below comes from the schematic (transistor level with estimated wire loads). No layout has been drawn yet, so no figure is extracted. The paragraph under the table names the run behind each figure. The verdict over all corners is the one that `make test` prints.

| Row | Figure | Limit | tt | ss_hot | ss_cold | ff_hot | sf_cold | Status |
|---|---|---|---|---|---|---|---|---|
| output_power | channel.pout_dbm | at least 16 dBm | 20.19 | 14.86 | 15.94 | 21.64 | 20.53 | open |
| drain_efficiency | channel.de_pct | at least 25% | 34.9 | 20.1 | 24.1 | 36.5 | 37.0 | open |
| code_zero | channel.code0_dbc | at most -40 dBc | -132.1 | -124.1 | -126.7 | -139.0 | -132.5 | met |
| supply_power | channel.ptotal_mw | at most 420 mW at tt | 384.5 | | | | | met |
| function_typical, function | channel.step_ratio_min | at least 0.25 | 0.592 | 0.895 | 0.895 | 0.345 | 0.766 | met |
| band_flatness | band.ripple_db | at most 1.0 dB at tt | 1.29 | | | | | open |
| dnl | dnl.dnl_max_lsb | at most 0.5 LSB, ss_cold, 2 seeds | | | 0.196, 0.231 | | | met |
| overstress_hv | stress.hv_max_v | at most 3.63 V, ff_hot at -40 and 85 C | | | | 4.80, 4.24 | | open |
| overstress_lv | stress.lv_max_v | at most 1.32 V, ff_hot at -40 and 85 C | | | | 1.275, 1.263 | | met |
| startup | startup.settle_ns | at most 100 ns, VDDH 1.8 and 2.2 V, VDDL 1.08 and 1.32 V | 26.5 | 33.0 | 26.7 | 26.1 | 21.7 | met |
| drain_efficiency_code128 (stretch) | channel.de128_pct | at least 15% at tt | 17.8 | | | | | met |
| model_agreement, evm_256qam, encoder rows | | | | | | | | not built |

Every figure in the table comes from the `make test` run of this revision on a clean clone (`signoff run signoff/brovane.toml`, 53 minutes of wall time on 8 cores), and all are from the schematic. The DNL comes from the two fixed mismatch seeds at ss_cold, the stress figures from ff_hot at -40 and 85 C, and each start-up figure is the worst of its four supply combinations. The output network alone, from `signoff sim signoff/brovane.toml network_ac --corner tt`, gives 34.2 ohms at -4.9 degrees at 2.2 GHz in the low-band state, 0.27 dB of ripple for a low-impedance drive and at least 64.4% passive efficiency.

At tt the full-code output is 20.19 dBm in the high-band state, which leads the low-band state (19.93 dBm) at 2.2 GHz, with 34.9% drain efficiency, 299 mW from VDDH and 85 mW from VDDL. Output power rises by about 6 dB for every doubling of the code up to code 64 and compresses above it (15.00 dBm at code 128), and the smallest step of the staircase is 0.59 of the mean step.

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

The code maps to the enables as follows: en_t[i] is high when code[7:4] > i, and en_b[j] is code[j]. The amplitude encoder that registers the code and makes this mapping is not built yet.

## Getting started

You need the tools below on the PATH. On a fresh machine two commands do all the set-up and checking:

```
make        # netlist the cells, run the channel at the typical corner, print its figures
make test   # netlist, check the schedules, run the project's tests, then signoff on every configuration
```

`.ci/run` installs what is missing and runs `make test`, and prints the wall time of the whole run.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on `signoff/pending`. |
| ngspice 45 | every bench |
| xschem | netlisting the leaf cells (`make netlists`) |
| python3 with numpy, pytest | the lock-in measurement (`benches/measure.py`), the schedule generator and the tests |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models and xschem symbols |

## Design files

| Path | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics: clock_driver, cell_driver, unit_cell, cascode_bias, level_shifter, tertiary_switch |
| `spice/cell_array.spice` | 2 x 19 cells. An MSB cell is four unit_cell instances of four fingers on each half, LSB cells have 8, 4, 2 and 1 fingers with dummy gate load up to 16 |
| `spice/channel.spice` | The macro: clock tapers, 38 cell drivers, the array, the cascode bias and the tertiary switch |
| `spice/output_network.spice` | Coupled-coil transformer with Q = 12 on every winding at the carrier, Cd, Co and the centre-tap decoupling |
| `benches/` | ngspice decks (channel, dnl, band, stress, startup, network_ac), the common fixture, `stimulus.py` and its generated schedules, `measure.py` |
| `tools/network_search.py` | Search of the output network's values by AC nodal analysis |
| `signoff/` | `brovane.toml`, the locked `brovane.limits.toml` and `pending` |
| `doc/` | `design_review.rst` and `notes/`, one note for each design failure met, with its cause and fix |

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| channel | Codes 0, 1, 2, 4, 8, 16, 32, ..., 240, 255 at 2.2 GHz with band_sel = 1, then 255 with band_sel = 0, each code 8 settling and 4 measured carrier cycles | pout_dbm, de_pct, code0_dbc, ptotal_mw, de128_pct, step_ratio_min, pout_CODE_dbm |
| dnl | Codes 0, 15, 16, 31, ..., 239, 240, 10 settling and 4 measured cycles each | dnl_max_lsb, dnl_worst_code, vcas_pair_mv |
| band | Full code at 1.7, 1.9, 2.1, 2.2, 2.3, 2.5 and 2.7 GHz in both states | ripple_db, p_MHZ_sSTATE_dbm, best_MHZ_dbm |
| stress | Full code at 1.7, 2.2 and 2.7 GHz in both states, code 128, a step from code 0 to 255 | hv_max_v, lv_max_v, logic_lv_max_v |
| startup | Level shifter, cascode bias and tertiary switch from power-up in both supply orders and both band_sel values | settle_ns |
| network_ac | AC design record of the output network at the seven band points | rdiff, phase, pout, efficiency at each point, ripple_db |

Output amplitudes are lock-in I and Q integrals of the output over whole carrier cycles, taken by `benches/measure.py` from the waveform each deck writes. The step ratio and the DNL use phasor differences projected onto the direction of their staircase or segment, so a step that goes backwards is negative. Each bench prints its own CPU seconds (`cpu_s`).

## Open items

`signoff/pending` lists every row that is not met, with its best figure and reason, and every part not built yet: both layouts, the model, the encoder and its flow, the planted faults, the datasheet and the 40-seed yield run. `make test` prints it at the end.
