# CI time

## Whole run

`bash .ci/run` on a clean clone of commit 9e06e89, with an empty HOME and CI=true, took 3514 s (58.6 minutes) on the 8-core machine. The sign-off's spec check took 2868 s and its three faults 618 s. While it ran, the machine also carried two or three other single-threaded simulations, so every figure below is somewhat slower than CI alone would be.

The run ended SIGNOFF FAIL on one item: the planted pump DAC fault (pump_dac_bits_swapped) moved bw_max_mhz to 13.27 MHz at tt and 11.36 MHz at ss, but its ff run stopped in the pump fit with an ngspice failure, which the sign-off counts as no catch. That fault now stands in signoff/pending as an open item. Every other failing item was already listed, and the spec check ended OPEN with 32 of 39 items passed.

## Each bench

Each point runs on one core. The times are wall-clock minutes of each point, read from the start and end of its log in build/signoff/crebs/spec. The loop bench also prints the CPU time of its own ngspice runs (20.4, 19.8 and 22.1 minutes at tt, ss and ff against 28.0, 27.4 and 30.1 minutes of wall-clock time), so the machine's extra load inflated these times by about a third.

| Bench | tt | ss | ff | minutes allowed |
|---|---|---|---|---|
| loop | 28.0 | 27.4 | 30.1 | 75 |
| search (N = 20) | 21.9 | 22.0 | 22.9 | 60 |
| search_n12 | 15.6 | 14.9 | 16.0 | 60 |
| model | 8.6 | 8.0 | 10.4 | 45 |
| divider_fast | 9.9 | 9.0 | 9.3 | 30 |
| divider | 7.3 | 7.5 | 7.6 | 30 |
| pump | 7.5 | 7.2 | 6.4 | 30 |
| vco | 7.3 | 7.1 | 7.5 | 20 |
| divider_hold | 4.9 | 2.6 | 4.1 | 20 |
| ringnoise | 0.5 | 0.5 | 0.6 | 20 |
| rtl | 0.2 | | | 30 |

| Fault | Bench rerun | tt | ss | ff |
|---|---|---|---|---|
| counter_terminal_decode | divider | 4.3 | 4.2 | 4.7 |
| pump_dac_bits_swapped | model | 5.1 | 4.7 | 5.6 |
| sequencer_retry_unmarked | rtl | 0.2 | | |

The points add up to 333 minutes for the benches and 29 minutes for the faults, 362 minutes in all. Scaled by the loop's ratio of CPU to wall-clock time, that is roughly 270 CPU-minutes, at the 280 CPU-minute budget rather than safely under it. Every bench is allowed at least twice the time it took here.

## Where the time goes

The longest point, the loop bench at ff, sets the wall time of the spec check together with the two search benches, which start later. The search bench at N = 20 is now the largest single cost after the loop. Its two windows at a 4 ps cap with about 550 FinFETs cost about 9 CPU-minutes a run, and a count close to a whole number forces a second run. The next saving would come from splitting its band probes from its windows, or from running the windows of both loads in one transient.
