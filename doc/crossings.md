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
| dac | crebs_bias, crebs_cp | the pump DAC's bit weights |
| search, search_n12 | crebs_hold, crebs_vco, crebs_presc, crebs_pcnt, crebs_wflop | search decisions at N = 20 and 12 and the hold divider's settling |
| spur | crebs_bias, crebs_pfd, crebs_cp, the loop filter, with the oscillator's gain | the reference spur after the trim, nominal and over eight seeds |
| loop_a (run A of the loop bench) | every block on transistors but the ring and divider, which are fitted at the crossing | settling after a 0.25 ns phase step at N = 20 from preset codes, and the model's agreement |

The loop filter is passive and is scaled in every bench that holds it. The output buffer crebs_buf is simulated in run A's ring fit.

## Results

The table below comes from `make -k -j5 crossings` on commit 532c74c, from 20:20 to 21:02 on 2026-12-23, which holds the bias bypass opened by bias_run from the sequencer (schematic, the seeded rows over eight mismatch seeds). Each row gives its run's CPU time and the load average at its start. Run A of the loop bench stopped at two crossings in that run, each in the bench, and both were mended and run again alone on commit 2af8e15 with the crossing rule of the Makefile (`make build/crossings/ss_cold/loop_a.log build/crossings/ff_hot/loop_a.log`, the two side by side on an otherwise idle machine):

- **Slow and cold.** The model's ring fit found only two rising edges of band 15 at 0.20 V in its 1.5 ns window. The window now opens 0.5 ns earlier where it holds fewer than three edges (note on the oscillator bench at slow and cold).
- **Fast and hot at low supply.** The loop's preset for 5 GHz lay in band 3 at 0.2851 V, and run A's ring table reached 0.1 V either side of it, below the fit's lowest level of 0.20 V, where the fit holds its end value and the table found no gain. The table is now cut to the fit's levels (`benches/loop.py`, `table_text`).

No run of the table stopped, and every row is met except one, which stays listed in `signoff/pending` after three recorded attempts:

- **Fast passives on slow transistors, ring noise.** ring_current_noise is 13.22 against 12 ppb/√Hz (note on the bias cell at the crossings).

Every seed of the oscillator bench opened the bias bypass 144.03 to 144.04 ns after en, 15.96 ns before the first search window, at every crossing. bias_start_error is at most 0.101% (slow and cold), against 0.328% with fast passives on slow transistors when the bias cell timed the bypass itself (crossings table of commit 24ef7e5, below). The spur bench and run A ran at the crossings for the first time. The reference spur is at most -71.5 dBc (fast passives on slow transistors), run A settles within 168 ns (slow and cold) and the model agrees with it within 3.61%. The tightest rows are ring_current_noise at slow and cold (11.65 against 12 ppb/√Hz) and pump_spread at slow and cold (4.48% against 5%).

### Crossings run of commit 24ef7e5

The table of this run came from `make crossings` runs of three commits of the same circuits, on the draws from the seed and the instance path and the held start of the transient decks (schematic, the seeded rows over eight mismatch seeds, 23 December 2026). The vco, ringnoise, divider and dac runs were made on commit 24ef7e5, the search, search_n12 and divider_hold runs on commit 9008883, and the pump runs on commit d3a5321. No run stopped, and every row was met except ring_current_noise with fast passives on slow transistors (13.22 ppb/√Hz). bias_start_error there was 0.328% with the bias cell's RC timer. The spur bench and run A of the loop bench were not run.

The stops and misses of the run of commit 47ba1ea are mended. The pump's flag transient at slow and cold runs from the held start (`doc/notes/held-start.md`), the pump's trim DC runs with slow passives on fast transistors run on its transmission gates (`doc/notes/pump-switch-levels.md`), and the gate-chain flag timer gives phase_flag 0 at every crossing, with thresholds of 106.8 to 193.4 ps (`doc/notes/detector-keepers-and-flag.md`). hold_settle is at most 29.7 ns (slow and cold).

### Crossings run of commit 47ba1ea

The runs of commit 47ba1ea (`make -k -j4 crossings`, schematic, draws in netlist order) found the pump bench stopped at slow and cold (flag transient, node xbias.enb) and with slow passives on fast transistors (seed 3's trim DC run), phase_flag missed with slow passives on fast transistors (6 wrong reads) and ring_current_noise at 13.22 ppb/√Hz with fast passives on slow transistors.

### Crossings run of commit 8a96a0d

Every run below was made by `make -k -j5 crossings` on commit 8a96a0d, whose circuits and benches are those of the CI run of e535166, from 07:18 to 07:52 on 2026-12-22 (schematic; the seeded rows over the eight mismatch seeds). Three runs stopped and three rows are missed, phase_flag at one crossing and bias_start_error and ring_current_noise at another. The oscillator's stop at slow and cold has since been mended in the bench and rerun alone, as described below. The others have not been mended yet, and each stands in signoff/pending.

- **Slow and cold, oscillator.** The band sweep stopped at code 12: a run found only 2 rising edges of the ring where three or more are needed, after codes 0 to 11 ran (code 11 spans 1.916 to 3.270 GHz). The ring had not stopped. It ran at 1.83 GHz in code 12 at 0.20 V, and the sweep's 1.5 ns window holds three edges for certain only above 2 GHz. The seed runs then met the same limit in their 2 ns window and two operating points that ngspice did not find. The note Oscillator bench at slow and cold gives the causes and the mends in benches/vco.py. With them, the bench at this crossing meets every row (table below).
- **Slow and cold, pump.** The phase flag transient found no operating point ("Transient op failed, timestep too small", node xbias.enb), on the merged netlist and on every unit alike. Runs of the same deck with rshunt = 1e11, with the gear method or with 1 fF more on the bias cell's enable node stopped in the same way. The pump's DC rows at this crossing ran, but the bench stops before it prints them.
- **Slow passives on fast transistors, oscillator.** Seed 2's bias run at code 0 found no operating point (node en), after the first two start-run step caps had each stopped on a time step too small.
- **Slow passives on fast transistors, pump.** phase_flag gave 4 errors in this run. The lock flag stayed low at errors of ±199 and -201 ps, which it flags at ff_hot, so the flag's threshold lay past about 200 ps here against the 150 ps that the bench judges. A third design attempt clamped the detector's flag timer between two taps of a gate-delay chain (commit fc48379, doc/notes/crossings-phase-flag.md). The pump bench then gave phase_flag 0 here and at ff_hot and ss_passives, but run A of the loop bench found no operating point at tt and ff on that detector, so the change was taken out and the row stays missed.
- **Fast passives on slow transistors.** bias_start_error is 0.527% against 0.5%, and ring_current_noise is 13.2 against 12 ppb/√Hz. At slow and cold the ring current noise is 11.65, 0.35 inside its row.

The oscillator bench was run again alone at slow and cold on commit c8f24d6, with the environment of the Makefile's crossing rule (`env SIGNOFF_CORNER=ss_cold SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=-40 SIGNOFF_RSCALE=1.2 SIGNOFF_CSCALE=1.2 python3 -m benches.vco --folder DIR`, schematic, the seeded rows over the eight mismatch seeds). It took 556 CPU-s and 555 s of wall time, at a load average of 1 to 5 from other work on the 8-core machine. Its rows replaced the stopped row of that run's table.

| Row | Limit | Value | Margin |
|---|---|---|---|
| range_low | ≤ 3 GHz | 1.606 | 1.394 |
| range_high | ≥ 5 GHz | 6.131 | 1.131 |
| band_overlap | ≥ 20 % | 73.40 | 53.40 |
| cover_low | ≤ 3 GHz | 1.621 | 1.379 |
| cover_high | ≥ 5 GHz | 5.758 | 0.758 |
| cover_low_seeds | ≤ 3 GHz | 1.834 | 1.166 |
| cover_high_seeds | ≥ 5 GHz | 5.196 | 0.196 |
| bias_start_error | ≤ 0.5 % | 0.240 | 0.260 |
| bias_drift | ≤ 2.5 % | 0.625 | 1.875 |

cover_high_seeds here, 5.196 GHz from seed 1 with the bias settled, is the oscillator's tightest row at any crossing. Against ss at 125 °C in the CI run of 4d6d6e6, code 0 at the top of the lock window runs 5% slower (5.758 against 6.08 GHz) and code 15 at its bottom 22% slower (1.621 against 2.09 GHz), because the ring's current falls at -40 °C, most of all at low vtune.


### Runs by hand between the two crossings runs

The runs below were made between the crossings run of commit 8a96a0d and that of the present table. Each was made by hand with the crossing's environment from the Makefile (schematic). The note on the bias cell at the crossings gives their analysis.

| Crossing | Bench | Commit | Result |
|---|---|---|---|
| ff_passives | vco | 2ec5dc0, with `rshunt=1e11` in the bias runs, since taken out | every row met: cover_low_seeds 2.545 GHz, cover_high_seeds 8.901 GHz, bias_start_error 0.060%, bias_drift 0.406%, range_low 2.365 GHz, range_high 9.348 GHz, band_overlap 51.2% (629 CPU-s) |
| ff_passives | vco | e8ea428, with the oscillator bench's repeat of a run from en preset to vdd (see the note Oscillator bench at slow and cold) | every row met: range_low 2.365 GHz, range_high 9.348 GHz, band_overlap 51.2%, cover_low_seeds 2.545 GHz, cover_high_seeds 8.900 GHz, bias_start_error 0.060%, bias_drift 0.430% (602 CPU-s, 10.1 minutes of wall time at a load average of 1 to 4) |
| ss_cold | pump | 28d965f | still stopped at the flag transient, whose detector finds no operating point at -40 °C without the bias cell too |
| ss_cold | pump | 6633011 with every detector device slvt, taken out | ran through without the seeds: lk_errors 0, pump_match 1.14%, reset 58.1 ps (301 CPU-s); not landed, because the reset width at tt, ss and ff falls by 11 to 16% |
| ss_cold | pump | 08bd610 with every detector device slvt, taken out | flag transient right at all 23 comparisons, reset 57.1 to 59.1 ps, then stopped at seed 5's trim DC run (419 CPU-s); taken out because the spur bench at ff stopped on it |
| ss_cold | pump | dd8059a with slvt outside the detector's reset path | flag transient right at all 23 comparisons on the merged units, reset 70.3 to 73.0 ps, seeds 1 to 4 run, then stopped at seed 5's trim DC run, which holds no detector (289 CPU-s) |
| ff_hot, ss_passives, ff_passives | pump | dd8059a | phase_flag 0, 0 and 6, every other figure as in the table (174, 180 and 175 CPU-s) |
| ss_cold | pump | 6486be1 | stopped again at seed 5's trim DC run after seeds 1 to 4 (256 CPU-s); traced to vbne in crebs_cp, passed from vbn by an nmos switch with 0.23 V of drive |
| ss_cold | pump | 991a0da with pmos halves on the pump's down-side bias switches, taken out | every row met: phase_flag 0, pump_match 1.133%, pump_spread 2.637%, pump_seed_match 9.331%, reset 71.3 ps (166 CPU-s); taken out because the spur bench at ss stopped in seed 1's final transient on the moved mismatch draw |
| ff_hot, ss_passives, ff_passives | pump | 991a0da, taken out | phase_flag 0, 0 and 6, pump_match 1.058, 1.570 and 0.1133%, pump_spread 2.528, 2.471 and 2.534%, pump_seed_match 8.313, 9.747 and 6.964% (160, 160 and 164 CPU-s) |
| ss_cold | pump | ca812c4 with the pmos halves and a keeper on the detector's timer start node, taken out | stopped at the flag transient, whose operating point is not found with Nlatedp of the bias cell's squared bypass edge at two fins, also without the keeper and the pmos halves (64 CPU-s) |
| ss_cold | pump | ca812c4 with Nlatedp at one fin, scratch tree | phase_flag 0, pump_match 1.132%, reset 71.3 ps, pump_seed_match 20.32% (seed 1), missed (184 CPU-s) |
| ff_hot, ss_passives, ff_passives | pump | ca812c4, taken out | phase_flag 0, 0 and 6, pump_match 1.058, 1.570 and 0.1133%, pump_spread 1.316, 1.225 and 1.659%, pump_seed_match 11.73, 12.90 and 6.250% (209, 223 and 201 CPU-s) |
| ss_passives | ringnoise | 28d965f | 13.22 ppb/√Hz, missed as before (19 CPU-s) |
| ss_passives | ringnoise | 0b8773d with a larger cfilt, then also more header and diode degeneration, each taken out | 12.34 and 12.09 ppb/√Hz, missed (the note on the bias cell at the crossings) |
| ss_passives | vco | 3cc2859 | bias_start_error 0.527% (seed 8, code 15), missed as before, bias_drift 1.33% (442 CPU-s) |
| ss_passives | vco | beb5be3, with the bias cell's bypass edge squared | every row met: bias_start_error 0.395%, bias_drift 1.24%, cover_low_seeds 2.212 GHz, cover_high_seeds 5.893 GHz (489 CPU-s) |
| ss_passives | vco | 914d11f, with the squared edge tripping higher | every row met: range_low 2.048 GHz, range_high 6.246 GHz, band_overlap 54.1%, cover_low_seeds 2.212 GHz, cover_high_seeds 5.893 GHz, bias_start_error 0.414%, bias_drift 1.25% (482 CPU-s) |
| ss_cold | vco | 914d11f | every row met: range_low 1.606 GHz, range_high 6.131 GHz, band_overlap 73.4%, cover_low_seeds 1.837 GHz, cover_high_seeds 5.587 GHz, bias_start_error 0.202%, bias_drift 0.58% (476 CPU-s) |
| ff_hot | vco | 914d11f | every row met: range_low 2.283 GHz, range_high 8.007 GHz, band_overlap 36.1%, cover_low_seeds 2.453 GHz, cover_high_seeds 7.622 GHz, bias_start_error 0.187%, bias_drift 1.07% (407 CPU-s) |
| ff_passives | vco | 914d11f | every row met: range_low 2.365 GHz, range_high 9.348 GHz, band_overlap 51.2%, cover_low_seeds 2.607 GHz, cover_high_seeds 9.129 GHz, bias_start_error 0.081%, bias_drift 0.45% (551 CPU-s) |
| ss_passives | vco | 5a08734, with the bypass timer tripping lower | every row met: bias_start_error 0.441%, bias_drift 1.26%, other rows as on 914d11f (458 CPU-s) |
| ss_passives | vco | b924593, with more skew in the squaring inverter | every row met: range_low 2.048 GHz, range_high 6.246 GHz, band_overlap 54.1%, cover_low_seeds 2.212 GHz, cover_high_seeds 5.893 GHz, bias_start_error 0.460%, bias_drift 1.27% (468 CPU-s) |
| ss_cold | vco | b924593 | every row met: range_low 1.606 GHz, range_high 6.131 GHz, band_overlap 73.4%, cover_low_seeds 1.837 GHz, cover_high_seeds 5.587 GHz, bias_start_error 0.246%, bias_drift 0.62% (471 CPU-s) |
| ff_hot | vco | b924593 | every row met: range_low 2.283 GHz, range_high 8.007 GHz, band_overlap 36.1%, cover_low_seeds 2.453 GHz, cover_high_seeds 7.622 GHz, bias_start_error 0.197%, bias_drift 1.08% (415 CPU-s) |
| ff_passives | vco | b924593 | every row met: range_low 2.365 GHz, range_high 9.348 GHz, band_overlap 51.2%, cover_low_seeds 2.607 GHz, cover_high_seeds 9.129 GHz, bias_start_error 0.086%, bias_drift 0.44% (618 CPU-s) |
| ss_passives | ringnoise | 914d11f | 13.22 ppb/√Hz, missed as before (22 CPU-s) |

The oscillator's run at slow passives on fast transistors first ran through only with a shunt that also moves bias_drift at the ff corner, so the shunt was taken out again. The oscillator bench's own repeat of a run whose operating point is lost, with en preset to vdd, which came with the mends at slow and cold, then met every row there without a shunt (run of e8ea428 above), so that row is off signoff/pending. bias_start_error at fast passives on slow transistors is met since the bias cell's bypass edge was squared (runs of 914d11f above), so that row is off signoff/pending too. Since commit b924593 the bypass opens at least 5.5 ns ahead of the first search window over the eight seeds at ss, at slow and cold and at slow passives on fast transistors, and bias_start_error here is 0.460%. The pump at slow and cold and ring_current_noise at fast passives on slow transistors stay in signoff/pending.



<!-- table written by python3 -m benches.crossings, do not edit by hand -->
| Crossing | Bench | Row | Limit | Value | Margin | Run |
|---|---|---|---|---|---|---|
| ss_cold | vco | range_low | ≤ 3 GHz | 1.606 | 1.394 | 476 CPU-s, load 0.4 |
| ss_cold | vco | range_high | ≥ 5 GHz | 6.13 | 1.13 | 476 CPU-s, load 0.4 |
| ss_cold | vco | band_overlap | ≥ 20 % | 73.4 | 53.4 | 476 CPU-s, load 0.4 |
| ss_cold | vco | cover_low | ≤ 3 GHz | 1.621 | 1.379 | 476 CPU-s, load 0.4 |
| ss_cold | vco | cover_high | ≥ 5 GHz | 5.758 | 0.7579 | 476 CPU-s, load 0.4 |
| ss_cold | vco | cover_low_seeds | ≤ 3 GHz | 2.016 | 0.984 | 476 CPU-s, load 0.4 |
| ss_cold | vco | cover_high_seeds | ≥ 5 GHz | 5.526 | 0.5265 | 476 CPU-s, load 0.4 |
| ss_cold | vco | bias_start_error | ≤ 0.5 % | 0.1006 | 0.3994 | 476 CPU-s, load 0.4 |
| ss_cold | vco | bias_drift | ≤ 2.5 % | 0.4701 | 2.03 | 476 CPU-s, load 0.4 |
| ss_cold | pump | phase_flag | ≤ 0 | 0 | 0 | 276 CPU-s, load 0.4 |
| ss_cold | pump | pump_match | ≤ 2 % | 0.2007 | 1.799 | 276 CPU-s, load 0.4 |
| ss_cold | pump | pump_spread | ≤ 5 % | 4.48 | 0.5196 | 276 CPU-s, load 0.4 |
| ss_cold | pump | pump_seed_match | ≤ 20 % | 10.98 | 9.018 | 276 CPU-s, load 0.4 |
| ss_cold | dac | dac_bits | ≤ 30 % | 4.116 | 25.88 | 18 CPU-s, load 0.4 |
| ss_cold | divider | divide_errors | ≤ 0 | 0 | 0 | 219 CPU-s, load 0.4 |
| ss_cold | divider | mc_delay | ≤ 300 ps | 116.5 | 183.5 | 219 CPU-s, load 0.4 |
| ss_cold | divider_hold | count_hold | ≤ 0 | 0 | 0 | 120 CPU-s, load 0.4 |
| ss_cold | divider_hold | hold_count | ≤ 0 | 0 | 0 | 120 CPU-s, load 0.4 |
| ss_cold | search | search_window | ≤ 0 | 0 | 0 | 526 CPU-s, load 2.1 |
| ss_cold | search | hold_settle | ≤ 40 ns | 29.69 | 10.31 | 526 CPU-s, load 2.1 |
| ss_cold | search_n12 | search_window_n12 | ≤ 0 | 0 | 0 | 468 CPU-s, load 6.1 |
| ss_cold | ringnoise | ring_current_noise | ≤ 12 ppb/rtHz | 11.65 | 0.3517 | 25 CPU-s, load 7.4 |
| ss_cold | spur | reference_spur | ≤ -35 dBc | -74.43 | 39.43 | 519 CPU-s, load 7.4 |
| ss_cold | loop_a | lock_transistors_typical | ≤ 300 ns | 168 | 132 | 405 CPU-s, load 1.0 |
| ss_cold | loop_a | lock_transistors | ≤ 300 ns | 168 | 132 | 405 CPU-s, load 1.0 |
| ss_cold | loop_a | model_agreement | ≤ 20 % | 3.609 | 16.39 | 405 CPU-s, load 1.0 |
| ff_hot | vco | range_low | ≤ 3 GHz | 2.284 | 0.7165 | 524 CPU-s, load 7.6 |
| ff_hot | vco | range_high | ≥ 5 GHz | 8.007 | 3.007 | 524 CPU-s, load 7.6 |
| ff_hot | vco | band_overlap | ≥ 20 % | 36.08 | 16.08 | 524 CPU-s, load 7.6 |
| ff_hot | vco | cover_low | ≤ 3 GHz | 2.304 | 0.6957 | 524 CPU-s, load 7.6 |
| ff_hot | vco | cover_high | ≥ 5 GHz | 7.821 | 2.821 | 524 CPU-s, load 7.6 |
| ff_hot | vco | cover_low_seeds | ≤ 3 GHz | 2.527 | 0.4727 | 524 CPU-s, load 7.6 |
| ff_hot | vco | cover_high_seeds | ≥ 5 GHz | 7.653 | 2.653 | 524 CPU-s, load 7.6 |
| ff_hot | vco | bias_start_error | ≤ 0.5 % | 0.06596 | 0.434 | 524 CPU-s, load 7.6 |
| ff_hot | vco | bias_drift | ≤ 2.5 % | 1.001 | 1.499 | 524 CPU-s, load 7.6 |
| ff_hot | pump | phase_flag | ≤ 0 | 0 | 0 | 238 CPU-s, load 5.2 |
| ff_hot | pump | pump_match | ≤ 2 % | 0.9 | 1.1 | 238 CPU-s, load 5.2 |
| ff_hot | pump | pump_spread | ≤ 5 % | 3.539 | 1.461 | 238 CPU-s, load 5.2 |
| ff_hot | pump | pump_seed_match | ≤ 20 % | 12.16 | 7.844 | 238 CPU-s, load 5.2 |
| ff_hot | dac | dac_bits | ≤ 30 % | 10.1 | 19.9 | 12 CPU-s, load 5.1 |
| ff_hot | divider | divide_errors | ≤ 0 | 0 | 0 | 179 CPU-s, load 5.3 |
| ff_hot | divider | mc_delay | ≤ 300 ps | 103.4 | 196.6 | 179 CPU-s, load 5.3 |
| ff_hot | divider_hold | count_hold | ≤ 0 | 0 | 0 | 58 CPU-s, load 5.3 |
| ff_hot | divider_hold | hold_count | ≤ 0 | 0 | 0 | 58 CPU-s, load 5.3 |
| ff_hot | search | search_window | ≤ 0 | 0 | 0 | 523 CPU-s, load 5.1 |
| ff_hot | search | hold_settle | ≤ 40 ns | 12.99 | 27.01 | 523 CPU-s, load 5.1 |
| ff_hot | search_n12 | search_window_n12 | ≤ 0 | 0 | 0 | 488 CPU-s, load 5.0 |
| ff_hot | ringnoise | ring_current_noise | ≤ 12 ppb/rtHz | 10.04 | 1.964 | 21 CPU-s, load 5.0 |
| ff_hot | spur | reference_spur | ≤ -35 dBc | -73.29 | 38.29 | 443 CPU-s, load 5.0 |
| ff_hot | loop_a | lock_transistors_typical | ≤ 300 ns | 160 | 140 | 405 CPU-s, load 1.0 |
| ff_hot | loop_a | lock_transistors | ≤ 300 ns | 160 | 140 | 405 CPU-s, load 1.0 |
| ff_hot | loop_a | model_agreement | ≤ 20 % | 2.883 | 17.12 | 405 CPU-s, load 1.0 |
| ss_passives | vco | range_low | ≤ 3 GHz | 2.048 | 0.9519 | 411 CPU-s, load 5.0 |
| ss_passives | vco | range_high | ≥ 5 GHz | 6.245 | 1.245 | 411 CPU-s, load 5.0 |
| ss_passives | vco | band_overlap | ≥ 20 % | 54.04 | 34.04 | 411 CPU-s, load 5.0 |
| ss_passives | vco | cover_low | ≤ 3 GHz | 2.067 | 0.9325 | 411 CPU-s, load 5.0 |
| ss_passives | vco | cover_high | ≥ 5 GHz | 6.067 | 1.067 | 411 CPU-s, load 5.0 |
| ss_passives | vco | cover_low_seeds | ≤ 3 GHz | 2.309 | 0.6907 | 411 CPU-s, load 5.0 |
| ss_passives | vco | cover_high_seeds | ≥ 5 GHz | 5.906 | 0.9057 | 411 CPU-s, load 5.0 |
| ss_passives | vco | bias_start_error | ≤ 0.5 % | 0.05272 | 0.4473 | 411 CPU-s, load 5.0 |
| ss_passives | vco | bias_drift | ≤ 2.5 % | 1.063 | 1.437 | 411 CPU-s, load 5.0 |
| ss_passives | pump | phase_flag | ≤ 0 | 0 | 0 | 241 CPU-s, load 5.0 |
| ss_passives | pump | pump_match | ≤ 2 % | 1.577 | 0.4231 | 241 CPU-s, load 5.0 |
| ss_passives | pump | pump_spread | ≤ 5 % | 3.502 | 1.498 | 241 CPU-s, load 5.0 |
| ss_passives | pump | pump_seed_match | ≤ 20 % | 12.71 | 7.286 | 241 CPU-s, load 5.0 |
| ss_passives | dac | dac_bits | ≤ 30 % | 18.29 | 11.71 | 11 CPU-s, load 5.0 |
| ss_passives | divider | divide_errors | ≤ 0 | 0 | 0 | 168 CPU-s, load 5.0 |
| ss_passives | divider | mc_delay | ≤ 300 ps | 132.6 | 167.4 | 168 CPU-s, load 5.0 |
| ss_passives | divider_hold | count_hold | ≤ 0 | 0 | 0 | 51 CPU-s, load 5.0 |
| ss_passives | divider_hold | hold_count | ≤ 0 | 0 | 0 | 51 CPU-s, load 5.0 |
| ss_passives | search | search_window | ≤ 0 | 0 | 0 | 510 CPU-s, load 5.0 |
| ss_passives | search | hold_settle | ≤ 40 ns | 16.34 | 23.66 | 510 CPU-s, load 5.0 |
| ss_passives | search_n12 | search_window_n12 | ≤ 0 | 0 | 0 | 471 CPU-s, load 5.0 |
| ss_passives | ringnoise | ring_current_noise | ≤ 12 ppb/rtHz | 13.22 | -1.225 | 18 CPU-s, load 5.0 |
| ss_passives | spur | reference_spur | ≤ -35 dBc | -71.5 | 36.5 | 449 CPU-s, load 5.0 |
| ss_passives | loop_a | lock_transistors_typical | ≤ 300 ns | 160 | 140 | 353 CPU-s, load 5.0 |
| ss_passives | loop_a | lock_transistors | ≤ 300 ns | 160 | 140 | 353 CPU-s, load 5.0 |
| ss_passives | loop_a | model_agreement | ≤ 20 % | 3.295 | 16.7 | 353 CPU-s, load 5.0 |
| ff_passives | vco | range_low | ≤ 3 GHz | 2.365 | 0.6348 | 668 CPU-s, load 5.0 |
| ff_passives | vco | range_high | ≥ 5 GHz | 9.348 | 4.348 | 668 CPU-s, load 5.0 |
| ff_passives | vco | band_overlap | ≥ 20 % | 51.18 | 31.18 | 668 CPU-s, load 5.0 |
| ff_passives | vco | cover_low | ≤ 3 GHz | 2.405 | 0.5953 | 668 CPU-s, load 5.0 |
| ff_passives | vco | cover_high | ≥ 5 GHz | 9.31 | 4.31 | 668 CPU-s, load 5.0 |
| ff_passives | vco | cover_low_seeds | ≤ 3 GHz | 2.662 | 0.3378 | 668 CPU-s, load 5.0 |
| ff_passives | vco | cover_high_seeds | ≥ 5 GHz | 9.173 | 4.173 | 668 CPU-s, load 5.0 |
| ff_passives | vco | bias_start_error | ≤ 0.5 % | 0.06472 | 0.4353 | 668 CPU-s, load 5.0 |
| ff_passives | vco | bias_drift | ≤ 2.5 % | 0.4431 | 2.057 | 668 CPU-s, load 5.0 |
| ff_passives | pump | phase_flag | ≤ 0 | 0 | 0 | 320 CPU-s, load 5.1 |
| ff_passives | pump | pump_match | ≤ 2 % | 0.07543 | 1.925 | 320 CPU-s, load 5.1 |
| ff_passives | pump | pump_spread | ≤ 5 % | 4.271 | 0.7289 | 320 CPU-s, load 5.1 |
| ff_passives | pump | pump_seed_match | ≤ 20 % | 10.48 | 9.52 | 320 CPU-s, load 5.1 |
| ff_passives | dac | dac_bits | ≤ 30 % | 0.887 | 29.11 | 18 CPU-s, load 5.0 |
| ff_passives | divider | divide_errors | ≤ 0 | 0 | 0 | 180 CPU-s, load 5.0 |
| ff_passives | divider | mc_delay | ≤ 300 ps | 93.24 | 206.8 | 180 CPU-s, load 5.0 |
| ff_passives | divider_hold | count_hold | ≤ 0 | 0 | 0 | 107 CPU-s, load 5.0 |
| ff_passives | divider_hold | hold_count | ≤ 0 | 0 | 0 | 107 CPU-s, load 5.0 |
| ff_passives | search | search_window | ≤ 0 | 0 | 0 | 537 CPU-s, load 5.0 |
| ff_passives | search | hold_settle | ≤ 40 ns | 23.27 | 16.73 | 537 CPU-s, load 5.0 |
| ff_passives | search_n12 | search_window_n12 | ≤ 0 | 0 | 0 | 490 CPU-s, load 5.0 |
| ff_passives | ringnoise | ring_current_noise | ≤ 12 ppb/rtHz | 6.032 | 5.968 | 23 CPU-s, load 5.0 |
| ff_passives | spur | reference_spur | ≤ -35 dBc | -81.08 | 46.08 | 606 CPU-s, load 5.0 |
| ff_passives | loop_a | lock_transistors_typical | ≤ 300 ns | 160 | 140 | 485 CPU-s, load 5.0 |
| ff_passives | loop_a | lock_transistors | ≤ 300 ns | 160 | 140 | 485 CPU-s, load 5.0 |
| ff_passives | loop_a | model_agreement | ≤ 20 % | 2.508 | 17.49 | 485 CPU-s, load 5.0 |
<!-- end of the generated table -->
