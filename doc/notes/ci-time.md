# CI time

## Whole run

`bash .ci/run` on a clean clone of commit 6edf600, with an empty HOME and CI=true, took 3115 s (51.9 minutes) of wall-clock time on the 8-core machine and 16613 CPU-seconds (276.9 CPU-minutes, user and system time of the script and every process it waited for, from `/usr/bin/time -v`). The sign-off's spec check took 2221 s and its three faults 866 s. While it ran, the machine also carried four single-threaded simulations at nice 10, which took little from CI.

The run ended SIGNOFF OPEN. The spec check passed 34 of its 40 items, and the six it failed (jitter, reference_spur and the four flow rows) stand in signoff/pending. All three faults were caught: the counter's terminal decode gave 9 divide errors at tt, ss and ff; the pump DAC's swapped bits moved the bandwidth after trim to 11.99 to 13.86 MHz at tt, 4.06 to 4.35 MHz at ss and 14.29 to 14.49 MHz at ff; the sequencer's unmarked retry failed one logic bench case.

## Each bench

Each point runs on one core. The times are wall-clock minutes of each point, from the first file written in its folder under build/signoff/crebs to the last line of its log. The loop bench also prints its own CPU time (19.3, 18.0 and 19.9 minutes at tt, ss and ff against 20.7, 19.4 and 21.2 minutes of wall-clock time), and the model bench its own (6.7, 5.8 and 7.2 minutes against 7.1, 6.2 and 7.6), so these wall times are close to CPU times.

| Bench | tt | ss | ff | minutes allowed |
|---|---|---|---|---|
| loop | 20.7 | 19.4 | 21.2 | 75 |
| search (N = 20) | 15.6 | 15.3 | 15.7 | 60 |
| search_n12 | 14.7 | 15.5 | 15.8 | 60 |
| model | 7.1 | 6.2 | 7.6 | 45 |
| pump | 6.6 | 6.9 | 7.2 | 30 |
| vco | 6.4 | 6.4 | 6.8 | 20 |
| divider_fast | 5.2 | 5.9 | 5.5 | 30 |
| divider | 4.4 | 3.7 | 3.6 | 30 |
| divider_hold | 2.9 | 1.5 | 3.1 | 20 |
| ringnoise | 0.6 | 0.5 | 0.5 | 20 |
| rtl | 0.2 | | | 30 |

| Fault | Bench rerun | tt | ss | ff |
|---|---|---|---|---|
| counter_terminal_decode | divider | 5.6 | 5.4 | 5.1 |
| pump_dac_bits_swapped | model | 7.5 | 6.7 | 7.7 |
| sequencer_retry_unmarked | rtl | 0.2 | | |

The points add up to 253 minutes for the benches and 38 minutes for the faults, 291 minutes in all, against the 277 CPU-minutes that the whole run measured. That is just under the 280 CPU-minute budget, with no margin. Every bench is allowed at least twice the time it took here.

The earlier whole run, on commit 9e06e89, took 3514 s while two or three other simulations shared the machine at normal priority, and its points added up to 362 minutes. The main difference is that load, not the benches.

## Where the time goes

The loop bench at ff sets the wall time of the spec check together with the two search benches, which start later. The two search benches are together the largest cost, 92 point-minutes. Each window at a 4 ps cap with about 550 FinFETs costs several CPU-minutes, and a count close to a whole number forces a second run. The next saving would come from splitting the band probes from the windows, or from running the windows of both loads in one transient. The ring's fit, which both the model and loop benches make at every corner, costs 3.5 to 5 CPU-minutes of each of their points (211 to 290 CPU-s when the fits in tests/cases were made), because it runs all sixteen codes at six vtune levels.
