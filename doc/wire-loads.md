# Margins with doubled wire loads

No analog block of CREBS is drawn on ASAP7, so the layout stage is a study in which every wire load is
doubled. Every internal net of every block carries the parameter cwire, 0.15 fF in the product
(circuits/crebs_wire.sp). `make wire-loads` exports the committed tree into build/wire/tree, sets cwire to
0.30 fF there, runs the whole sign-off of that copy at tt, ss and ff, and writes the table at the end of
this page from the two runs' values.csv files. Give the run at 0.15 fF as `WIRE_BASE` (by default the last
local sign-off, build/signoff/crebs/spec/values.csv). If other jobs share the machine, give a core count as
`WIRE_FLAGS="-j 4"` or longer time-outs as `WIRE_PATIENCE=4`. `WIRE_FLAGS="--only spec"` leaves out the
faults and the lock check, which the study does not need.

## State of the study

The whole run at 0.30 fF completed on commit 5ac4d7d with
`make wire-loads WIRE_FLAGS="--only spec" WIRE_PATIENCE=2`, from 04:26 to 05:11 on 2026-12-22, with
nothing else running for most of it. Every bench point finished and printed its figures (schematic; the
model rows from the model with the RTL). The run at 0.15 fF is the CI run of commit e535166 on a clean
clone. Both commits have the same circuits and benches. e535166 adds only the rerun on every unit of a
nominal run that fails on the merged units. In the run at 0.30 fF, the pfd fit at ff, the hold fit at
tt and some bias start runs of the model and vco benches stopped on a time step too small and were run
again at a finer step cap by their own bench, where e535166 would first run them on every unit, so those
few fits come from another step cap than e535166 would give them. The table below was written from the
two runs' values.csv files by `python3 -m benches.wire_loads`.

Every row that both runs measured is met at 0.30 fF, and only the four flow rows have no figure. The rows
that move most are these:

| Row | Corner | 0.15 fF | 0.30 fF | Margin at 0.30 fF |
|---|---|---|---|---|
| charge_deviation | ff | 7.9% | 26.0% | 4.0 points |
| charge_deviation | ss | 11.3% | 15.1% | 14.9 points |
| gain_error | ff | 3.4% | 5.8% | 4.2 points |
| mc_delay | ss | 133 ps | 182 ps | 118 ps |
| reference_spur | ff | -67.8 dBc | -64.5 dBc | 29.5 dB |

The charge deviation grows because the charge offset that run B fits over its judged cycles of the step response grows from +4.09, +3.12 and +2.10 ps
at tt, ss and ff to +5.86, +4.62 and +5.12 ps (loop.charge_offset_ps of both runs), and near 20 ps of
error the deviation is about the offset over the error. Near lock it differs: the whole transistor loop at 0.15 fF fits +0.59, +0.34 and -2.15 ps over its settled cycles (doc/notes/loop-whole-runs.md). The extra skew between the up and down paths has
not been traced to a node. The unbuffered dump node of the pump is the likely place
(doc/notes/pump-charge-offset.md), but no buffer was built, so the row keeps 4 points of margin at ff
once the wires are drawn.

The earlier whole run at 0.30 fF, on commit f85b568 before the ring bias's filter bypass, also met every
row it measured, with charge_deviation at 26.1% at ss and 26.4% at ff against the CI run of 13c592a.

## Every row at both wire loads

The margin is the distance from the limit in the row's unit, positive where the row is met. The change is
the value at 0.30 fF less the value at 0.15 fF.

<!-- table written by python3 -m benches.wire_loads, do not edit by hand -->
| Row | Corner | Limit | 0.15 fF | Margin | 0.30 fF | Margin | Change |
|---|---|---|---|---|---|---|---|
| lock_transistors_typical | tt | ≤ 300 ns | 180 | 120 | 180 | 120 | 0 |
| lock_transistors | tt | ≤ 300 ns | 180 | 120 | 180 | 120 | 0 |
| lock_transistors | ss | ≤ 300 ns | 164 | 136 | 168 | 132 | 4 |
| lock_transistors | ff | ≤ 300 ns | 164 | 136 | 168 | 132 | 4 |
| model_agreement | tt | ≤ 20 % | 2.789 | 17.21 | 3.097 | 16.9 | 0.3081 |
| model_agreement | ss | ≤ 20 % | 2.949 | 17.05 | 3.306 | 16.69 | 0.3576 |
| model_agreement | ff | ≤ 20 % | 3.159 | 16.84 | 4.041 | 15.96 | 0.8818 |
| power | tt | ≤ 12 mW | 2.36 | 9.64 | 2.372 | 9.628 | 0.01166 |
| flow_setup | tt | ≥ 0 ns | not measured | not measured | not measured | not measured | not measured |
| flow_hold | tt | ≥ 0 ns | not measured | not measured | not measured | not measured | not measured |
| flow_derate | tt | ≥ 5 % | not measured | not measured | not measured | not measured | not measured |
| flow_routing | tt | ≤ 0 | not measured | not measured | not measured | not measured | not measured |
| reference_spur | tt | ≤ -35 dBc | -72.34 | 37.34 | -68.28 | 33.28 | 4.056 |
| reference_spur | ss | ≤ -35 dBc | -75.98 | 40.98 | -70.83 | 35.83 | 5.151 |
| reference_spur | ff | ≤ -35 dBc | -67.81 | 32.81 | -64.47 | 29.47 | 3.339 |
| lock_new | tt | ≤ 1.5 us | 1.306 | 0.194 | 1.274 | 0.226 | -0.032 |
| lock_new | ss | ≤ 1.5 us | 1.366 | 0.134 | 1.342 | 0.158 | -0.024 |
| lock_new | ff | ≤ 1.5 us | 1.326 | 0.174 | 1.322 | 0.178 | -0.004 |
| lock_new_stretch (stretch) | tt | ≤ 1.1 us | 1.306 | -0.206 | 1.274 | -0.174 | -0.032 |
| lock_new_stretch (stretch) | ss | ≤ 1.1 us | 1.366 | -0.266 | 1.342 | -0.242 | -0.024 |
| lock_new_stretch (stretch) | ff | ≤ 1.1 us | 1.326 | -0.226 | 1.322 | -0.222 | -0.004 |
| lock_fallback | tt | ≤ 4 us | 3.55 | 0.45 | 3.55 | 0.45 | 0 |
| lock_fallback | ss | ≤ 4 us | 3.55 | 0.45 | 3.646 | 0.354 | 0.096 |
| lock_fallback | ff | ≤ 4 us | 3.626 | 0.374 | 3.618 | 0.382 | -0.008 |
| fallback_band | tt | ≥ 0 mV | 61.74 | 61.74 | 61.26 | 61.26 | -0.4825 |
| fallback_band | ss | ≥ 0 mV | 82.27 | 82.27 | 81.64 | 81.64 | -0.6219 |
| fallback_band | ff | ≥ 0 mV | 60.84 | 60.84 | 60.57 | 60.57 | -0.2705 |
| bandwidth_low | tt | ≥ 5.6 MHz | 7.635 | 2.035 | 7.626 | 2.026 | -0.00815 |
| bandwidth_low | ss | ≥ 5.6 MHz | 7.008 | 1.408 | 6.997 | 1.397 | -0.01066 |
| bandwidth_low | ff | ≥ 5.6 MHz | 8.41 | 2.81 | 8.401 | 2.801 | -0.00923 |
| bandwidth_high | tt | ≤ 10.4 MHz | 8.761 | 1.639 | 8.736 | 1.664 | -0.02503 |
| bandwidth_high | ss | ≤ 10.4 MHz | 7.958 | 2.442 | 7.953 | 2.447 | -0.00432 |
| bandwidth_high | ff | ≤ 10.4 MHz | 8.465 | 1.935 | 8.486 | 1.914 | 0.02087 |
| phase_margin | tt | ≥ 55 deg | 61.6 | 6.605 | 61.63 | 6.627 | 0.0224 |
| phase_margin | ss | ≥ 55 deg | 61.05 | 6.052 | 61.06 | 6.059 | 0.0069 |
| phase_margin | ff | ≥ 55 deg | 60.24 | 5.237 | 60.23 | 5.235 | -0.0024 |
| jitter | tt | ≤ 5 ps | 1.386 | 3.614 | 1.44 | 3.56 | 0.05449 |
| jitter | ss | ≤ 5 ps | 1.707 | 3.293 | 1.783 | 3.217 | 0.07601 |
| jitter | ff | ≤ 5 ps | 1.132 | 3.868 | 1.159 | 3.841 | 0.02721 |
| jitter_stretch (stretch) | tt | ≤ 4 ps | 1.386 | 2.614 | 1.44 | 2.56 | 0.05449 |
| jitter_stretch (stretch) | ss | ≤ 4 ps | 1.707 | 2.293 | 1.783 | 2.217 | 0.07601 |
| jitter_stretch (stretch) | ff | ≤ 4 ps | 1.132 | 2.868 | 1.159 | 2.841 | 0.02721 |
| search_window | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| search_window | ss | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| search_window | ff | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| search_window_n12 | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| search_window_n12 | ss | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| search_window_n12 | ff | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| range_low | tt | ≤ 3 GHz | 2.159 | 0.841 | 2.158 | 0.8416 | -0.00059 |
| range_low | ss | ≤ 3 GHz | 2.066 | 0.9339 | 2.065 | 0.9346 | -0.00066 |
| range_low | ff | ≤ 3 GHz | 2.329 | 0.671 | 2.328 | 0.6723 | -0.00138 |
| range_high | tt | ≥ 5 GHz | 7.585 | 2.585 | 7.579 | 2.579 | -0.00559 |
| range_high | ss | ≥ 5 GHz | 6.249 | 1.249 | 6.245 | 1.245 | -0.00469 |
| range_high | ff | ≥ 5 GHz | 9.392 | 4.392 | 9.385 | 4.385 | -0.00674 |
| band_overlap | tt | ≥ 20 % | 56.84 | 36.84 | 56.85 | 36.85 | 0.0076 |
| band_overlap | ss | ≥ 20 % | 52.32 | 32.32 | 52.37 | 32.37 | 0.0444 |
| band_overlap | ff | ≥ 20 % | 54.28 | 34.28 | 54.33 | 34.33 | 0.0403 |
| logic_bench | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| logic_cases | tt | ≥ 8 | 37 | 29 | 37 | 29 | 0 |
| logic_reset | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| count_errors | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| count_errors | ss | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| count_errors | ff | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| charge_errors | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| charge_errors | ss | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| charge_errors | ff | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| charge_deviation | tt | ≤ 30 % | 18.49 | 11.51 | 19.13 | 10.87 | 0.6366 |
| charge_deviation | ss | ≤ 30 % | 11.25 | 18.75 | 15.1 | 14.9 | 3.848 |
| charge_deviation | ff | ≤ 30 % | 7.889 | 22.11 | 25.99 | 4.013 | 18.1 |
| gain_error | tt | ≤ 10 % | 1.772 | 8.228 | 2.233 | 7.767 | 0.4609 |
| gain_error | ss | ≤ 10 % | 3.157 | 6.843 | 3.654 | 6.346 | 0.4971 |
| gain_error | ff | ≤ 10 % | 3.414 | 6.586 | 5.765 | 4.235 | 2.351 |
| step_settle_gain | tt | ≤ 300 ns | 236 | 64 | 236 | 64 | 0 |
| step_settle_gain | ss | ≤ 300 ns | 280 | 20 | 280 | 20 | 0 |
| step_settle_gain | ff | ≤ 300 ns | 184 | 116 | 184 | 116 | 0 |
| bandwidth_seeds_low | tt | ≥ 5.6 MHz | 7.401 | 1.801 | 7.393 | 1.793 | -0.00757 |
| bandwidth_seeds_low | ss | ≥ 5.6 MHz | 6.768 | 1.168 | 6.758 | 1.158 | -0.01066 |
| bandwidth_seeds_low | ff | ≥ 5.6 MHz | 8.082 | 2.482 | 8.074 | 2.474 | -0.00879 |
| bandwidth_seeds_high | tt | ≤ 10.4 MHz | 9.271 | 1.129 | 9.245 | 1.155 | -0.02669 |
| bandwidth_seeds_high | ss | ≤ 10.4 MHz | 8.349 | 2.051 | 8.345 | 2.055 | -0.00471 |
| bandwidth_seeds_high | ff | ≤ 10.4 MHz | 8.971 | 1.429 | 8.994 | 1.406 | 0.02236 |
| phase_margin_seeds | tt | ≥ 55 deg | 61.12 | 6.119 | 61.15 | 6.145 | 0.0268 |
| phase_margin_seeds | ss | ≥ 55 deg | 60.42 | 5.416 | 60.42 | 5.423 | 0.0079 |
| phase_margin_seeds | ff | ≥ 55 deg | 60.13 | 5.132 | 60.13 | 5.128 | -0.0035 |
| drift_margin | tt | ≥ 0 mV | 56.64 | 56.64 | 56.15 | 56.15 | -0.4957 |
| drift_margin | ss | ≥ 0 mV | 67.6 | 67.6 | 66.89 | 66.89 | -0.7146 |
| drift_margin | ff | ≥ 0 mV | 38.8 | 38.8 | 38.64 | 38.64 | -0.1556 |
| cover_low | tt | ≤ 3 GHz | 2.185 | 0.8151 | 2.184 | 0.8159 | -0.00084 |
| cover_low | ss | ≤ 3 GHz | 2.088 | 0.9123 | 2.087 | 0.9129 | -0.00064 |
| cover_low | ff | ≤ 3 GHz | 2.37 | 0.6303 | 2.369 | 0.6309 | -0.00068 |
| cover_high | tt | ≥ 5 GHz | 7.433 | 2.433 | 7.428 | 2.428 | -0.00539 |
| cover_high | ss | ≥ 5 GHz | 6.085 | 1.085 | 6.08 | 1.08 | -0.00467 |
| cover_high | ff | ≥ 5 GHz | 9.346 | 4.346 | 9.341 | 4.341 | -0.00512 |
| cover_low_seeds | tt | ≤ 3 GHz | 2.336 | 0.6637 | 2.336 | 0.6643 | -0.00062 |
| cover_low_seeds | ss | ≤ 3 GHz | 2.217 | 0.7833 | 2.216 | 0.784 | -0.00072 |
| cover_low_seeds | ff | ≤ 3 GHz | 2.548 | 0.4517 | 2.548 | 0.4522 | -0.00053 |
| cover_high_seeds | tt | ≥ 5 GHz | 6.963 | 1.963 | 6.958 | 1.958 | -0.0049 |
| cover_high_seeds | ss | ≥ 5 GHz | 5.73 | 0.7298 | 5.726 | 0.7255 | -0.00427 |
| cover_high_seeds | ff | ≥ 5 GHz | 8.785 | 3.785 | 8.778 | 3.778 | -0.00608 |
| bias_start_error | tt | ≤ 0.5 % | 0.1625 | 0.3375 | 0.1614 | 0.3386 | -0.001081 |
| bias_start_error | ss | ≤ 0.5 % | 0.2371 | 0.2629 | 0.2363 | 0.2637 | -0.000817 |
| bias_start_error | ff | ≤ 0.5 % | 0.1407 | 0.3593 | 0.1391 | 0.3609 | -0.001601 |
| bias_drift | tt | ≤ 2.5 % | 0.7356 | 1.764 | 0.7345 | 1.766 | -0.0011 |
| bias_drift | ss | ≤ 2.5 % | 1.411 | 1.089 | 1.411 | 1.089 | -0.00033 |
| bias_drift | ff | ≤ 2.5 % | 0.2494 | 2.251 | 0.2494 | 2.251 | -1.2e-05 |
| ring_current_noise | tt | ≤ 12 ppb/rtHz | 9.248 | 2.752 | 9.248 | 2.752 | -5e-05 |
| ring_current_noise | ss | ≤ 12 ppb/rtHz | 11.21 | 0.7872 | 11.21 | 0.7874 | -0.0002 |
| ring_current_noise | ff | ≤ 12 ppb/rtHz | 7.718 | 4.282 | 7.718 | 4.282 | 0 |
| divide_errors | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| divide_errors | ss | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| divide_errors | ff | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| mc_delay | tt | ≤ 300 ps | 103.6 | 196.4 | 133.5 | 166.5 | 29.9 |
| mc_delay | ss | ≤ 300 ps | 132.6 | 167.4 | 181.6 | 118.4 | 49.08 |
| mc_delay | ff | ≤ 300 ps | 93.24 | 206.8 | 118.3 | 181.7 | 25.06 |
| divide_errors_fast | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| divide_errors_fast | ss | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| divide_errors_fast | ff | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| mc_delay_fast | tt | ≤ 300 ps | 102.9 | 197.1 | 132.7 | 167.3 | 29.78 |
| mc_delay_fast | ss | ≤ 300 ps | 132 | 168 | 181 | 119 | 48.97 |
| mc_delay_fast | ff | ≤ 300 ps | 92.79 | 207.2 | 117.1 | 182.9 | 24.31 |
| count_hold | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| count_hold | ss | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| count_hold | ff | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| hold_count | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| hold_count | ss | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| hold_count | ff | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| hold_settle | tt | ≤ 40 ns | 22.66 | 17.34 | 22.64 | 17.36 | -0.016 |
| hold_settle | ss | ≤ 40 ns | 35 | 5.002 | 34.99 | 5.014 | -0.012 |
| hold_settle | ff | ≤ 40 ns | 13.6 | 26.4 | 13.6 | 26.4 | 0.004 |
| phase_flag | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| phase_flag | ss | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| phase_flag | ff | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| pump_match | tt | ≤ 2 % | 0.4227 | 1.577 | 0.4227 | 1.577 | 0 |
| pump_match | ss | ≤ 2 % | 1.007 | 0.9933 | 1.007 | 0.9933 | 0 |
| pump_match | ff | ≤ 2 % | 0.2838 | 1.716 | 0.2838 | 1.716 | 0 |
| pump_spread | tt | ≤ 5 % | 3.246 | 1.754 | 3.246 | 1.754 | 0 |
| pump_spread | ss | ≤ 5 % | 3.131 | 1.869 | 3.131 | 1.869 | 0 |
| pump_spread | ff | ≤ 5 % | 3.345 | 1.655 | 3.345 | 1.655 | 0 |
| pump_seed_match | tt | ≤ 20 % | 9.333 | 10.67 | 9.333 | 10.67 | 0 |
| pump_seed_match | ss | ≤ 20 % | 10.89 | 9.115 | 10.89 | 9.115 | 0 |
| pump_seed_match | ff | ≤ 20 % | 9.83 | 10.17 | 9.83 | 10.17 | 0 |
| dac_bits | tt | ≤ 30 % | 2.99 | 27.01 | 2.99 | 27.01 | 0 |
| dac_bits | ss | ≤ 30 % | 14.2 | 15.8 | 14.2 | 15.8 | 0 |
| dac_bits | ff | ≤ 30 % | 2.184 | 27.82 | 2.184 | 27.82 | 0 |
<!-- end of the generated table -->
