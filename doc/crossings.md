# Crossings

The corners of the specification pair the slow process with high temperature and slow passives, and the fast process with low temperature and fast passives. Before those corners count as closed, each block's shortest bench is run once at the crossings that the specification's ranges also allow. `make crossings` runs them outside CI, in build/crossings/CROSSING/BENCH, and writes the table below from their logs (`python3 -m benches.crossings`). Give `-j` to run them side by side.

| Crossing | Process | Supply | Temperature | rscale, cscale |
|---|---|---|---|---|
| ss_cold, slow and cold | ss | 0.665 V | -40 °C | 1.2 |
| ff_hot, fast and hot at low supply | ff | 0.665 V | 125 °C | 0.8 |
| ss_passives, fast passives on slow transistors | ss | 0.665 V | 125 °C | 0.8 |
| ff_passives, slow passives on fast transistors | ff | 0.735 V | -40 °C | 1.2 |

Where the crossing does not name the passives, they are those of its process corner. Each block is covered by the shortest bench that carries it:

| Bench | Blocks | Rows |
|---|---|---|
| vco | crebs_bias, crebs_vco | range, band overlap, coverage and the bias rows over eight seeds |
| pump | crebs_bias, crebs_pfd, crebs_cp | pump current and match, the lock flag, sigma(Icp) and the worst seed's match |
| divider (band part) | crebs_presc, crebs_pcnt | divide errors and modulus-control delay in band |
| divider_hold | crebs_hold, crebs_pcnt | hold divider and count errors |
| ringnoise | crebs_bias, crebs_vco | ring current noise |

The loop filter is passive and is scaled in every bench that holds it. The output buffer crebs_buf is simulated only in the closed loop, and the search and loop benches, which carry every block together, were not run at the crossings.

## Results

Every run below was made by `make -k -j5 crossings` on commit 8a96a0d, whose circuits and benches are those of the CI run of e535166, from 07:18 to 07:52 on 2026-12-22 (schematic; the seeded rows over the eight mismatch seeds). Three runs stopped and three rows are missed, phase_flag at one crossing and bias_start_error and ring_current_noise at another. Only the phase_flag row has been mended since, as described below. Each of the others stands in signoff/pending.

- **Slow and cold, oscillator.** The band sweep stopped at code 12: a run found only 2 rising edges of the ring where three or more are needed, after codes 0 to 11 ran (code 11 spans 1.916 to 3.270 GHz). The run was not examined further, so whether the ring stops at the bottom of the tuning window at -40 °C or runs too slowly for the sweep's window is not known. The bias rows and the coverage over seeds were not reached.
- **Slow and cold, pump.** The phase flag transient found no operating point ("Transient op failed, timestep too small", node xbias.enb), on the merged netlist and on every unit alike. Runs of the same deck with rshunt = 1e11, with the gear method or with 1 fF more on the bias cell's enable node stopped in the same way. The pump's DC rows at this crossing ran, but the bench stops before it prints them.
- **Slow passives on fast transistors, oscillator.** Seed 2's bias run at code 0 found no operating point (node en), after the first two start-run step caps had each stopped on a time step too small.
- **Slow passives on fast transistors, pump.** phase_flag gave 4 errors in this run. The lock flag stayed low at errors of ±199 and -201 ps, which it flags at ff_hot, so the flag's threshold lay past about 200 ps here against the 150 ps that the bench judges. The detector's flag timer is now clamped between two taps of a gate-delay chain (doc/notes/crossings-phase-flag.md). On commit fc48379 the pump bench (`python3 -m benches.pump` with the crossing's environment, schematic) gives phase_flag 0 here and at ff_hot and ss_passives, with every other pump row equal to the table's. At slow and cold it still stops on the bias cell. The table below is not rewritten until `make crossings` runs again.
- **Fast passives on slow transistors.** bias_start_error is 0.527% against 0.5%, and ring_current_noise is 13.2 against 12 ppb/√Hz. At slow and cold the ring current noise is 11.65, 0.35 inside its row.

Every other row at every crossing is met. The tightest are pump_match at fast passives on slow transistors (1.72% against 2%) and cover_high_seeds there (5.67 GHz against 5.0).

<!-- table written by python3 -m benches.crossings, do not edit by hand -->
| Crossing | Bench | Row | Limit | Value | Margin |
|---|---|---|---|---|---|
| ss_cold | vco | stopped | | only 2 rising edges found, three or more needed | |
| ss_cold | pump | stopped | | flag: ngspice exited 1, see build/crossings/ss_cold/pump/flag.log | |
| ss_cold | divider | divide_errors | ≤ 0 | 0 | 0 |
| ss_cold | divider | mc_delay | ≤ 300 ps | 116.5 | 183.5 |
| ss_cold | divider_hold | count_hold | ≤ 0 | 0 | 0 |
| ss_cold | divider_hold | hold_count | ≤ 0 | 0 | 0 |
| ss_cold | ringnoise | ring_current_noise | ≤ 12 ppb/rtHz | 11.65 | 0.3517 |
| ff_hot | vco | range_low | ≤ 3 GHz | 2.283 | 0.7166 |
| ff_hot | vco | range_high | ≥ 5 GHz | 8.007 | 3.007 |
| ff_hot | vco | band_overlap | ≥ 20 % | 36.08 | 16.08 |
| ff_hot | vco | cover_low | ≤ 3 GHz | 2.304 | 0.6956 |
| ff_hot | vco | cover_high | ≥ 5 GHz | 7.822 | 2.822 |
| ff_hot | vco | cover_low_seeds | ≤ 3 GHz | 2.429 | 0.5705 |
| ff_hot | vco | cover_high_seeds | ≥ 5 GHz | 7.403 | 2.403 |
| ff_hot | vco | bias_start_error | ≤ 0.5 % | 0.203 | 0.297 |
| ff_hot | vco | bias_drift | ≤ 2.5 % | 1.041 | 1.459 |
| ff_hot | pump | phase_flag | ≤ 0 | 0 | 0 |
| ff_hot | pump | pump_match | ≤ 2 % | 1.152 | 0.8478 |
| ff_hot | pump | pump_spread | ≤ 5 % | 3.151 | 1.849 |
| ff_hot | pump | pump_seed_match | ≤ 20 % | 10.41 | 9.586 |
| ff_hot | divider | divide_errors | ≤ 0 | 0 | 0 |
| ff_hot | divider | mc_delay | ≤ 300 ps | 103.4 | 196.6 |
| ff_hot | divider_hold | count_hold | ≤ 0 | 0 | 0 |
| ff_hot | divider_hold | hold_count | ≤ 0 | 0 | 0 |
| ff_hot | ringnoise | ring_current_noise | ≤ 12 ppb/rtHz | 10.04 | 1.964 |
| ss_passives | vco | range_low | ≤ 3 GHz | 2.048 | 0.9521 |
| ss_passives | vco | range_high | ≥ 5 GHz | 6.246 | 1.246 |
| ss_passives | vco | band_overlap | ≥ 20 % | 54.06 | 34.06 |
| ss_passives | vco | cover_low | ≤ 3 GHz | 2.068 | 0.9324 |
| ss_passives | vco | cover_high | ≥ 5 GHz | 6.067 | 1.067 |
| ss_passives | vco | cover_low_seeds | ≤ 3 GHz | 2.203 | 0.7969 |
| ss_passives | vco | cover_high_seeds | ≥ 5 GHz | 5.671 | 0.671 |
| ss_passives | vco | bias_start_error | ≤ 0.5 % | 0.5268 | -0.02677 |
| ss_passives | vco | bias_drift | ≤ 2.5 % | 1.329 | 1.171 |
| ss_passives | pump | phase_flag | ≤ 0 | 0 | 0 |
| ss_passives | pump | pump_match | ≤ 2 % | 1.722 | 0.2783 |
| ss_passives | pump | pump_spread | ≤ 5 % | 2.987 | 2.013 |
| ss_passives | pump | pump_seed_match | ≤ 20 % | 12.27 | 7.733 |
| ss_passives | divider | divide_errors | ≤ 0 | 0 | 0 |
| ss_passives | divider | mc_delay | ≤ 300 ps | 132.6 | 167.4 |
| ss_passives | divider_hold | count_hold | ≤ 0 | 0 | 0 |
| ss_passives | divider_hold | hold_count | ≤ 0 | 0 | 0 |
| ss_passives | ringnoise | ring_current_noise | ≤ 12 ppb/rtHz | 13.22 | -1.225 |
| ff_passives | vco | stopped | | diode_code0: ngspice exited 1, see build/crossings/ff_passives/vco/cover/seed2/diode_code0.log | |
| ff_passives | pump | phase_flag | ≤ 0 | 4 | -4 |
| ff_passives | pump | pump_match | ≤ 2 % | 0.1136 | 1.886 |
| ff_passives | pump | pump_spread | ≤ 5 % | 3.5 | 1.5 |
| ff_passives | pump | pump_seed_match | ≤ 20 % | 10.6 | 9.403 |
| ff_passives | divider | divide_errors | ≤ 0 | 0 | 0 |
| ff_passives | divider | mc_delay | ≤ 300 ps | 93.24 | 206.8 |
| ff_passives | divider_hold | count_hold | ≤ 0 | 0 | 0 |
| ff_passives | divider_hold | hold_count | ≤ 0 | 0 | 0 |
| ff_passives | ringnoise | ring_current_noise | ≤ 12 ppb/rtHz | 6.032 | 5.968 |
<!-- end of the generated table -->
