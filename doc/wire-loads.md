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

The whole run at 0.30 fF completed on commit f85b568 with
`make wire-loads WIRE_FLAGS="--only spec" WIRE_PATIENCE=4`, from 21:59 to 23:51 on 2026-12-21, at nice 19 while
other simulations shared the machine. Every bench point finished and printed its figures
(schematic). The run at 0.15 fF is the CI run of commit 13c592a on a clean clone, whose circuits equal those
of f85b568. That run's loop bench found no operating point at ff, so its values.csv has no loop rows. They
were taken from its own logs at tt and ss and, at ff, from `python3 -m benches.loop --corner ff` on the
tree of f85b568 (the run that met every loop row after the preset was mended). The merged file was given
as `WIRE_BASE`.

Every row that both runs measured is met at 0.30 fF. The rows that move most are these:

| Row | Corner | 0.15 fF | 0.30 fF | Margin at 0.30 fF |
|---|---|---|---|---|
| charge_deviation | ss | 12.9% | 26.1% | 3.9 points |
| charge_deviation | ff | 4.7% | 26.4% | 3.6 points |
| gain_error | ff | 4.7% | 6.2% | 3.8 points |
| reference_spur | tt | -77.1 dBc | -72.7 dBc | 37.7 dB |
| mc_delay | ss | 133 ps | 182 ps | 118 ps |

The charge deviation grows because the pump's static phase offset grows from +4.0, +3.6 and +1.8 ps at
tt, ss and ff to +5.8, +5.4 and +5.0 ps (loop.charge_offset_ps of both runs), and near 20 ps of error the
deviation is about the offset over the error. The extra skew between the up and down paths has not been
traced to a node. The unbuffered dump node of the pump is the likely place (doc/notes/pump-charge-offset.md),
but no buffer was built, so the row keeps about 4 points of margin at ss and ff once the wires are drawn.

Four kinds of row have no figure in either run. The flow rows are not built. The rows bias_start_error,
bias_drift, drift_margin and dac_bits were added after commit f85b568, together with the ring bias's
filter bypass (commit 898bed6), so the whole study has not been run on the present bias cell. Those rows and
the benches that carry them were run at 0.30 fF on their own (next section).

## Ring bias with the filter bypass

The benches that read the present bias cell's new rows ran once more at 0.30 fF on commit bb3aaed, as
`python3 -m benches.vco`, `benches.model` and `benches.dac` at each corner in an export with cwire set to
0.30 fF (schematic; the model rows from the model with the RTL). The 0.15 fF column is the CI run of
commit 87bad7c, whose circuits are the same. Every row is met. The DAC's bit weights come from DC sweeps,
which wire capacitance can't move.

| Row | Limit | 0.15 fF tt / ss / ff | 0.30 fF tt / ss / ff |
|---|---|---|---|
| bias_start_error | ≤ 0.5% | 0.1625 / 0.2371 / 0.1407 | 0.1614 / 0.2363 / 0.1391 |
| bias_drift | ≤ 2.5% | 0.7356 / 1.411 / 0.2494 | 0.7345 / 1.411 / 0.2494 |
| cover_low_seeds | ≤ 3.0 GHz | 2.336 / 2.217 / 2.548 | 2.336 / 2.216 / 2.548 |
| cover_high_seeds | ≥ 5.0 GHz | 6.963 / 5.73 / 8.785 | 6.958 / 5.726 / 8.778 |
| drift_margin | ≥ 0 mV | 56.64 / 67.61 / 38.8 | 56.15 / 66.89 / 38.64 |
| lock_new | ≤ 1.5 µs | 1.278 / 1.366 / 1.326 | 1.274 / 1.346 / 1.322 |
| bandwidth_seeds_low | ≥ 5.6 MHz | 7.4 / 6.768 / 8.083 | 7.393 / 6.758 / 8.073 |
| bandwidth_seeds_high | ≤ 10.4 MHz | 9.271 / 8.349 / 8.971 | 9.245 / 8.345 / 8.994 |
| jitter | ≤ 5 ps | 1.386 / 1.707 / 1.132 | 1.44 / 1.783 / 1.159 |
| dac_bits | ≤ 30% | 2.982 / 14.17 / 2.19 | 2.982 / 14.17 / 2.19 |

## Every row at both wire loads

The margin is the distance from the limit in the row's unit, positive where the row is met. The change is
the value at 0.30 fF less the value at 0.15 fF.

<!-- table written by python3 -m benches.wire_loads, do not edit by hand -->
| Row | Corner | Limit | 0.15 fF | Margin | 0.30 fF | Margin | Change |
|---|---|---|---|---|---|---|---|
| lock_transistors_typical | tt | ≤ 300 ns | 180 | 120 | 180 | 120 | 0 |
| lock_transistors | tt | ≤ 300 ns | 180 | 120 | 180 | 120 | 0 |
| lock_transistors | ss | ≤ 300 ns | 168 | 132 | 172 | 128 | 4 |
| lock_transistors | ff | ≤ 300 ns | 164 | 136 | 168 | 132 | 4 |
| model_agreement | tt | ≤ 20 % | 2.791 | 17.21 | 3.104 | 16.9 | 0.3124 |
| model_agreement | ss | ≤ 20 % | 2.909 | 17.09 | 3.234 | 16.77 | 0.3248 |
| model_agreement | ff | ≤ 20 % | 3.178 | 16.82 | 4.06 | 15.94 | 0.8824 |
| power | tt | ≤ 12 mW | 2.317 | 9.683 | 2.328 | 9.672 | 0.01186 |
| flow_setup | tt | ≥ 0 ns | not measured | not measured | not measured | not measured | not measured |
| flow_hold | tt | ≥ 0 ns | not measured | not measured | not measured | not measured | not measured |
| flow_derate | tt | ≥ 5 % | not measured | not measured | not measured | not measured | not measured |
| flow_routing | tt | ≤ 0 | not measured | not measured | not measured | not measured | not measured |
| reference_spur | tt | ≤ -35 dBc | -77.12 | 42.12 | -72.74 | 37.74 | 4.383 |
| reference_spur | ss | ≤ -35 dBc | -73.44 | 38.44 | -70.31 | 35.31 | 3.128 |
| reference_spur | ff | ≤ -35 dBc | -76.19 | 41.19 | -72.97 | 37.97 | 3.222 |
| lock_new | tt | ≤ 1.5 us | 1.306 | 0.194 | 1.27 | 0.23 | -0.036 |
| lock_new | ss | ≤ 1.5 us | 1.334 | 0.166 | 1.322 | 0.178 | -0.012 |
| lock_new | ff | ≤ 1.5 us | 1.326 | 0.174 | 1.326 | 0.174 | 0 |
| lock_new_stretch (stretch) | tt | ≤ 1.1 us | 1.306 | -0.206 | 1.27 | -0.17 | -0.036 |
| lock_new_stretch (stretch) | ss | ≤ 1.1 us | 1.334 | -0.234 | 1.322 | -0.222 | -0.012 |
| lock_new_stretch (stretch) | ff | ≤ 1.1 us | 1.326 | -0.226 | 1.326 | -0.226 | 0 |
| lock_fallback | tt | ≤ 4 us | 3.55 | 0.45 | 3.55 | 0.45 | 0 |
| lock_fallback | ss | ≤ 4 us | 3.55 | 0.45 | 3.55 | 0.45 | 0 |
| lock_fallback | ff | ≤ 4 us | 3.634 | 0.366 | 3.622 | 0.378 | -0.012 |
| fallback_band | tt | ≥ 0 mV | 61.39 | 61.39 | 60.9 | 60.9 | -0.4859 |
| fallback_band | ss | ≥ 0 mV | 89.36 | 89.36 | 88.94 | 88.94 | -0.4179 |
| fallback_band | ff | ≥ 0 mV | 60.44 | 60.44 | 60.16 | 60.16 | -0.2885 |
| bandwidth_low | tt | ≥ 5.6 MHz | 7.64 | 2.04 | 7.634 | 2.034 | -0.00655 |
| bandwidth_low | ss | ≥ 5.6 MHz | 7.161 | 1.561 | 7.13 | 1.53 | -0.0307 |
| bandwidth_low | ff | ≥ 5.6 MHz | 8.407 | 2.807 | 8.42 | 2.82 | 0.01312 |
| bandwidth_high | tt | ≤ 10.4 MHz | 8.746 | 1.654 | 8.728 | 1.672 | -0.01731 |
| bandwidth_high | ss | ≤ 10.4 MHz | 7.978 | 2.422 | 7.973 | 2.427 | -0.00531 |
| bandwidth_high | ff | ≤ 10.4 MHz | 8.48 | 1.92 | 8.483 | 1.917 | 0.00226 |
| phase_margin | tt | ≥ 55 deg | 61.62 | 6.619 | 61.63 | 6.634 | 0.0153 |
| phase_margin | ss | ≥ 55 deg | 61.02 | 6.02 | 61.03 | 6.028 | 0.0084 |
| phase_margin | ff | ≥ 55 deg | 60.24 | 5.236 | 60.24 | 5.24 | 0.0034 |
| jitter | tt | ≤ 5 ps | 1.387 | 3.613 | 1.441 | 3.559 | 0.05336 |
| jitter | ss | ≤ 5 ps | 1.709 | 3.291 | 1.785 | 3.215 | 0.0761 |
| jitter | ff | ≤ 5 ps | 1.131 | 3.869 | 1.161 | 3.839 | 0.02966 |
| jitter_stretch (stretch) | tt | ≤ 4 ps | 1.387 | 2.613 | 1.441 | 2.559 | 0.05336 |
| jitter_stretch (stretch) | ss | ≤ 4 ps | 1.709 | 2.291 | 1.785 | 2.215 | 0.0761 |
| jitter_stretch (stretch) | ff | ≤ 4 ps | 1.131 | 2.869 | 1.161 | 2.839 | 0.02966 |
| search_window | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| search_window | ss | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| search_window | ff | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| search_window_n12 | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| search_window_n12 | ss | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| search_window_n12 | ff | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| range_low | tt | ≤ 3 GHz | 2.156 | 0.8436 | 2.156 | 0.8442 | -0.00055 |
| range_low | ss | ≤ 3 GHz | 2.064 | 0.9363 | 2.063 | 0.937 | -0.00064 |
| range_low | ff | ≤ 3 GHz | 2.327 | 0.673 | 2.327 | 0.6734 | -0.00042 |
| range_high | tt | ≥ 5 GHz | 7.577 | 2.577 | 7.572 | 2.572 | -0.00498 |
| range_high | ss | ≥ 5 GHz | 6.245 | 1.245 | 6.241 | 1.241 | -0.00467 |
| range_high | ff | ≥ 5 GHz | 9.38 | 4.38 | 9.374 | 4.374 | -0.00579 |
| band_overlap | tt | ≥ 20 % | 56.82 | 36.82 | 56.86 | 36.86 | 0.0365 |
| band_overlap | ss | ≥ 20 % | 52.44 | 32.44 | 52.48 | 32.48 | 0.0362 |
| band_overlap | ff | ≥ 20 % | 54.26 | 34.26 | 54.26 | 34.26 | 0.0086 |
| logic_bench | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| logic_cases | tt | ≥ 8 | 37 | 29 | 37 | 29 | 0 |
| logic_reset | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| count_errors | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| count_errors | ss | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| count_errors | ff | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| charge_errors | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| charge_errors | ss | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| charge_errors | ff | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| charge_deviation | tt | ≤ 30 % | 18.32 | 11.68 | 17.32 | 12.68 | -0.9939 |
| charge_deviation | ss | ≤ 30 % | 12.88 | 17.12 | 26.08 | 3.924 | 13.2 |
| charge_deviation | ff | ≤ 30 % | 4.693 | 25.31 | 26.39 | 3.61 | 21.7 |
| gain_error | tt | ≤ 10 % | 1.449 | 8.551 | 3.081 | 6.919 | 1.631 |
| gain_error | ss | ≤ 10 % | 3.471 | 6.529 | 4.281 | 5.719 | 0.8104 |
| gain_error | ff | ≤ 10 % | 4.673 | 5.327 | 6.224 | 3.776 | 1.551 |
| step_settle_gain | tt | ≤ 300 ns | 236 | 64 | 236 | 64 | 0 |
| step_settle_gain | ss | ≤ 300 ns | 276 | 24 | 276 | 24 | 0 |
| step_settle_gain | ff | ≤ 300 ns | 184 | 116 | 184 | 116 | 0 |
| bandwidth_seeds_low | tt | ≥ 5.6 MHz | 7.251 | 1.651 | 7.245 | 1.645 | -0.00615 |
| bandwidth_seeds_low | ss | ≥ 5.6 MHz | 6.859 | 1.259 | 6.835 | 1.235 | -0.02433 |
| bandwidth_seeds_low | ff | ≥ 5.6 MHz | 8.055 | 2.455 | 8.057 | 2.457 | 0.00228 |
| bandwidth_seeds_high | tt | ≤ 10.4 MHz | 9.168 | 1.232 | 9.15 | 1.25 | -0.01806 |
| bandwidth_seeds_high | ss | ≤ 10.4 MHz | 8.269 | 2.131 | 8.264 | 2.136 | -0.00564 |
| bandwidth_seeds_high | ff | ≤ 10.4 MHz | 8.875 | 1.525 | 8.878 | 1.522 | 0.00254 |
| phase_margin_seeds | tt | ≥ 55 deg | 61.22 | 6.221 | 61.24 | 6.239 | 0.0178 |
| phase_margin_seeds | ss | ≥ 55 deg | 60.55 | 5.548 | 60.56 | 5.557 | 0.0092 |
| phase_margin_seeds | ff | ≥ 55 deg | 60.12 | 5.121 | 60.12 | 5.121 | 0.0009 |
| drift_margin | tt | ≥ 0 mV | not measured | not measured | not measured | not measured | not measured |
| drift_margin | ss | ≥ 0 mV | not measured | not measured | not measured | not measured | not measured |
| drift_margin | ff | ≥ 0 mV | not measured | not measured | not measured | not measured | not measured |
| cover_low | tt | ≤ 3 GHz | 2.185 | 0.815 | 2.184 | 0.8156 | -0.00057 |
| cover_low | ss | ≤ 3 GHz | 2.086 | 0.9143 | 2.085 | 0.915 | -0.00066 |
| cover_low | ff | ≤ 3 GHz | 2.364 | 0.6363 | 2.364 | 0.6365 | -0.00021 |
| cover_high | tt | ≥ 5 GHz | 7.425 | 2.425 | 7.42 | 2.42 | -0.0047 |
| cover_high | ss | ≥ 5 GHz | 6.08 | 1.08 | 6.076 | 1.076 | -0.00448 |
| cover_high | ff | ≥ 5 GHz | 9.336 | 4.336 | 9.329 | 4.329 | -0.00628 |
| cover_low_seeds | tt | ≤ 3 GHz | 2.555 | 0.445 | 2.554 | 0.4457 | -0.00067 |
| cover_low_seeds | ss | ≤ 3 GHz | 2.331 | 0.6687 | 2.329 | 0.6711 | -0.00238 |
| cover_low_seeds | ff | ≤ 3 GHz | 2.807 | 0.1931 | 2.806 | 0.1937 | -0.00059 |
| cover_high_seeds | tt | ≥ 5 GHz | 6.577 | 1.577 | 6.573 | 1.573 | -0.00458 |
| cover_high_seeds | ss | ≥ 5 GHz | 5.541 | 0.5408 | 5.537 | 0.5366 | -0.00424 |
| cover_high_seeds | ff | ≥ 5 GHz | 8.22 | 3.22 | 8.215 | 3.215 | -0.0046 |
| bias_start_error | tt | ≤ 0.5 % | not measured | not measured | not measured | not measured | not measured |
| bias_start_error | ss | ≤ 0.5 % | not measured | not measured | not measured | not measured | not measured |
| bias_start_error | ff | ≤ 0.5 % | not measured | not measured | not measured | not measured | not measured |
| bias_drift | tt | ≤ 2.5 % | not measured | not measured | not measured | not measured | not measured |
| bias_drift | ss | ≤ 2.5 % | not measured | not measured | not measured | not measured | not measured |
| bias_drift | ff | ≤ 2.5 % | not measured | not measured | not measured | not measured | not measured |
| ring_current_noise | tt | ≤ 12 ppb/rtHz | 9.253 | 2.747 | 9.253 | 2.747 | -3e-05 |
| ring_current_noise | ss | ≤ 12 ppb/rtHz | 11.23 | 0.7684 | 11.23 | 0.7687 | -0.0003 |
| ring_current_noise | ff | ≤ 12 ppb/rtHz | 7.723 | 4.277 | 7.723 | 4.277 | -3e-05 |
| divide_errors | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| divide_errors | ss | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| divide_errors | ff | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| mc_delay | tt | ≤ 300 ps | 103.6 | 196.4 | 133.5 | 166.5 | 29.9 |
| mc_delay | ss | ≤ 300 ps | 132.6 | 167.4 | 181.6 | 118.4 | 49.08 |
| mc_delay | ff | ≤ 300 ps | 93.24 | 206.8 | 118.3 | 181.7 | 25.06 |
| divide_errors_fast | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| divide_errors_fast | ss | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| divide_errors_fast | ff | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| mc_delay_fast | tt | ≤ 300 ps | 102.9 | 197.1 | 132.7 | 167.3 | 29.79 |
| mc_delay_fast | ss | ≤ 300 ps | 132 | 168 | 180.9 | 119.1 | 48.93 |
| mc_delay_fast | ff | ≤ 300 ps | 92.79 | 207.2 | 117.1 | 182.9 | 24.31 |
| count_hold | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| count_hold | ss | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| count_hold | ff | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| hold_count | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| hold_count | ss | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| hold_count | ff | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| hold_settle | tt | ≤ 40 ns | 22.65 | 17.35 | 22.65 | 17.35 | 0.008 |
| hold_settle | ss | ≤ 40 ns | 34.98 | 5.018 | 34.99 | 5.006 | 0.012 |
| hold_settle | ff | ≤ 40 ns | 13.6 | 26.4 | 13.6 | 26.4 | 0 |
| phase_flag | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| phase_flag | ss | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| phase_flag | ff | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| pump_match | tt | ≤ 2 % | 0.4227 | 1.577 | 0.4227 | 1.577 | 0 |
| pump_match | ss | ≤ 2 % | 1.006 | 0.9941 | 1.006 | 0.9941 | 0 |
| pump_match | ff | ≤ 2 % | 0.2835 | 1.717 | 0.2835 | 1.717 | 0 |
| pump_spread | tt | ≤ 5 % | 3.013 | 1.987 | 3.013 | 1.987 | 0 |
| pump_spread | ss | ≤ 5 % | 3.107 | 1.893 | 3.107 | 1.893 | 0 |
| pump_spread | ff | ≤ 5 % | 3.043 | 1.957 | 3.043 | 1.957 | 0 |
| pump_seed_match | tt | ≤ 20 % | 9.07 | 10.93 | 9.07 | 10.93 | 0 |
| pump_seed_match | ss | ≤ 20 % | 9.884 | 10.12 | 9.884 | 10.12 | 0 |
| pump_seed_match | ff | ≤ 20 % | 9.619 | 10.38 | 9.619 | 10.38 | 0 |
| dac_bits | tt | ≤ 30 % | not measured | not measured | not measured | not measured | not measured |
| dac_bits | ss | ≤ 30 % | not measured | not measured | not measured | not measured | not measured |
| dac_bits | ff | ≤ 30 % | not measured | not measured | not measured | not measured | not measured |
<!-- end of the generated table -->
