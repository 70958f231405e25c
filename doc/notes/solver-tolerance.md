# Solver and tolerance of the benches

This ngspice build solves with SPARSE unless a deck asks for KLU, so `benches/fixture.spice`, `benches/startup.sp` and `benches/tertiary_switch_dc.sp` (and every deck that includes the fixture) set `.options klu`. The stress bench at ff_hot and -40 C read 3.91211 V with KLU at reltol 1e-4, the figure of the SPARSE run in the CI run of fe2c4ae to the digits printed. The AC deck `network_ac` keeps the default solver.

A bench's tolerance is loosened from 1e-4 to 1e-3 only where every figure it prints moves by less than its resolution (0.02 dB, 0.1 point of efficiency, 0.01 LSB, 5 mV). Each bench was run once at reltol 1e-3 with KLU, on the network and cells of commit ab12e16 (before the trap), and compared with the same bench at 1e-4: the CI run of fe2c4ae for the channel and dnl (SPARSE, whose waveforms equal KLU's within 1e-10) and runs with KLU for the stress and band benches. The band bench then ran both states at seven carriers, and its row took the better state at each point. The machine was shared with other simulations during these runs, so their CPU seconds are higher than on a quiet machine.

| Bench, corner | Figure | reltol 1e-4 | reltol 1e-3 | Moved | Loosened |
|---|---|---|---|---|---|
| channel, tt | pout_dbm | 20.44 | 20.4399 | under 0.005 dB | yes |
| | de_pct | 39.27 | 39.2453 | 0.025 point | |
| | code0_dbc | -65.58 | -65.575 | 0.005 dB | |
| | step_ratio_min | 0.4368 | 0.4377 | 0.001 | |
| | de128_pct | 24.05 | 24.02 | 0.03 point | |
| | vcas_step_mv | -16.9 | -16.92 | 0.02 mV | |
| | model_error_db | 0.04056 | 0.04039 | 0.0002 dB | |
| | cpu_s | 940 | 485 | | |
| channel, ss_hot | pout_dbm | 16.67 | 16.6666 | under 0.005 dB | |
| | de_pct | 29.87 | 29.8639 | 0.006 point | |
| | code0_dbc | -65.18 | -65.1842 | 0.004 dB | |
| | step_ratio_min | 0.8322 | 0.8323 | 0.0001 | |
| | cpu_s | 523 | 447 | | |
| dnl, ss_cold, seed 1 | dnl_max_lsb | 0.1923 | 0.192578 | 0.0003 LSB | yes |
| dnl, ss_cold, seed 2 | dnl_max_lsb | 0.2044 | 0.204494 | 0.0001 LSB | |
| | cpu_s | 1231, 1293 | 1007, 1004 | | |
| band, tt | ripple_db | 1.36823 | 1.37265 | 0.004 dB | yes |
| | best_1700_dbm | 19.4436 | 19.4440 | under 0.001 dB | |
| | best_2100_dbm | 20.4537 | 20.4520 | 0.002 dB | |
| | best_2700_dbm | 19.0854 | 19.0794 | 0.006 dB | |
| | cpu_s | 1220 | 733 | | |
| stress, ff_hot, -40 C | hv_max_v | 3.91211 | 3.90673 | 5.4 mV | no |
| | lv_max_v | 1.29930 | 1.29603 | 3.3 mV | |
| stress, ff_hot, 85 C | hv_max_v | 3.55281 | 3.55085 | 2.0 mV | |
| | lv_max_v | 1.29337 | 1.29234 | 1.0 mV | |
| | cpu_s | 1271, 1138 | 726, 696 | | |

The band benches were run at both tolerances again once they read each point settled, on the network and cells of commit 953cc90 (`signoff sim ... band` and `band_other` at tt, with the band table's points in band and the two other-state points in band_other). Every point but 2.7 GHz stayed within the resolution; at 2.7 GHz the output read 0.023 dB and the drain efficiency 0.17 point higher at 1e-3. At reltol 5e-4 and 3e-4 that point read 19.571 and 19.568 dBm, close to 1e-3, so 1e-3 was kept for the others and 2.7 GHz runs at 1e-4 (`BAND_RELTOL_TIGHT` in `benches/stimulus.py`); a whole band bench at 1e-4 took 2262 CPU-s, over the 8 times the reference deck allowed for one run. The settling figures moved by under 0.001 dB.

| Bench, point | Figure | reltol 1e-4 | reltol 1e-3 | Moved |
|---|---|---|---|---|
| band, tt, 1.7 GHz | p, de | 19.909 dBm, 33.114% | 19.905 dBm, 33.108% | 0.004 dB, 0.006 point |
| band, tt, 1.9 GHz | p, de | 20.146 dBm, 36.169% | 20.153 dBm, 36.216% | 0.007 dB, 0.047 point |
| band, tt, 2.1 GHz | p, de | 20.166 dBm, 36.601% | 20.167 dBm, 36.597% | 0.001 dB, 0.004 point |
| band, tt, 2.3 GHz | p, de | 19.939 dBm, 34.827% | 19.937 dBm, 34.826% | 0.003 dB, 0.001 point |
| band, tt, 2.5 GHz | p, de | 19.888 dBm, 35.994% | 19.887 dBm, 35.967% | 0.001 dB, 0.027 point |
| band, tt, 2.7 GHz | p, de | 19.549 dBm, 33.331% | 19.572 dBm, 33.498% | 0.023 dB, 0.167 point |
| band, tt | ripple_db, settle_db | 0.617, 0.0100 | 0.594, 0.0100 | |
| band, tt | cpu_s | 2262 | 1144 | |
| band_other, tt, 2.3 GHz band_sel 0 | p, de | 20.085 dBm, 37.553% | 20.084 dBm, 37.555% | 0.001 dB, 0.002 point |
| band_other, tt, 2.5 GHz band_sel 1 | p, de | 19.513 dBm, 31.810% | 19.510 dBm, 31.809% | 0.003 dB, 0.001 point |
| band_other, tt | cpu_s | 890 | 424 | |

The stress bench keeps reltol 1e-4, because its hv peak at -40 C moved by 5.4 mV. The misuse and stopped-carrier decks come from the same template and keep it too. The startup bench takes under a minute a run and keeps 1e-4. The reference deck that CI times keeps 1e-4, so that the CPU budget is read against a fixed deck.
