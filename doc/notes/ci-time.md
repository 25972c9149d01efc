# CI time

## After the pump revision and the new benches

The pump and bias revision of commit 2ebd96c and the benches added with it cost more CPU time than the record below. A CI run of commit bf52757 on a clean clone, with other simulations sharing the machine (a load of about 10 on 8 cores), printed these CPU times before the session ended and the run was left unfinished: spur 844, 793 and more than 700 CPU-s at tt, ss and ff, vco 747, 716 and 781 CPU-s, and the model bench about 840 CPU-s at ff, of which the jitter estimate took 156 CPU-s and the pump seeds 71 CPU-s. The ring fit alone took 272 to 406 CPU-s in the model and loop benches. Shared cores inflate these times, so they are not a measurement of the CI on an idle machine, but the whole CI is expected to exceed the 280 CPU-minute budget until the spur, vco and model benches are made cheaper.


## Whole run

`bash .ci/run` on a clean clone of commit 0db5105, with an empty HOME and CI=true, took 2450 s (40.8 minutes) of wall-clock time on the 8-core machine and 13640 CPU-seconds (227.3 CPU-minutes, user and system time of the script and every process it waited for, from `/usr/bin/time -v`). Nothing else ran on the machine. build/signoff/crebs/report.json gives 1739 s for the spec check and 686 s for the three faults.

The run ended SIGNOFF OPEN. The spec check passed 34 of its 40 items, and the six it failed (jitter, reference_spur and the four flow rows) stand in signoff/pending. All three faults were caught: the counter's terminal decode gave 9 divide errors at tt, ss and ff; the pump DAC's swapped bits moved the bandwidth after trim to 11.99 to 13.86 MHz at tt, 4.06 to 4.35 MHz at ss and 14.29 to 14.49 MHz at ff; the sequencer's unmarked retry failed one logic bench case.

## Each bench

Each point runs on one core. The table gives the CPU time that each point printed in its log under build/signoff/crebs: the loop and model benches print cpu_s, the search benches the CPU time of their ngspice runs, and the others a closing CPU line for the bench and its simulations.

| Bench | tt | ss | ff | minutes allowed |
|---|---|---|---|---|
| loop | 15.8 | 15.5 | 16.3 | 75 |
| search (N = 20), ngspice only | 11.8 | 12.0 | 12.6 | 60 |
| search_n12, ngspice only | 11.3 | 11.7 | 12.5 | 60 |
| model | 5.7 | 5.2 | 5.6 | 45 |
| vco | 5.5 | 5.2 | 5.3 | 20 |
| pump | 5.3 | 5.1 | 5.4 | 30 |
| divider_fast | 4.4 | 4.4 | 4.5 | 30 |
| divider | 3.5 | 3.1 | 3.5 | 30 |
| divider_hold | 2.5 | 1.1 | 2.1 | 20 |
| ringnoise | 0.5 | 0.4 | 0.4 | 20 |
| rtl | 0.1 | | | 30 |

| Fault | Bench rerun | tt | ss | ff |
|---|---|---|---|---|
| counter_terminal_decode | divider | 3.5 | 3.6 | 4.1 |
| pump_dac_bits_swapped | model | 4.9 | 4.5 | 6.9 |
| sequencer_retry_unmarked | rtl | 0.2 | | |

The points add up to 199 CPU-minutes for the benches and 28 for the faults, 226 in all, against the 227 CPU-minutes that the whole run measured. That leaves 53 CPU-minutes under the 280 CPU-minute budget. Every bench is allowed at least three times the CPU time it took here.

An earlier whole run of the same circuits and benches, on commit 6edf600, took 3115 s and 277 CPU-minutes while four other simulations ran at nice 10 on the machine. It printed the same figures. The extra CPU time there is the cost of sharing the cores, not of the benches.

## Where the time goes

The loop bench sets the wall time of the spec check together with the two search benches, which start later. The two search benches together are the largest cost, 72 CPU-minutes. Each window at a 4 ps cap with about 550 FinFETs costs several CPU-minutes, and a count close to a whole number forces a second run. The next saving would come from splitting the band probes from the windows, or from running the windows of both loads in one transient. The ring's fit, which both the model and loop benches make at every corner, takes 3.5 to 5 CPU-minutes of each of their points (211 to 290 CPU-s when the fits in tests/cases were made), because it runs all sixteen codes at six vtune levels.
