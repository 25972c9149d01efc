# CI time

## Whole run of commit cf2f496

`bash .ci/run` ran on a clean clone of commit cf2f496 under `env -i` with an empty HOME, from 07:38 to 08:14 on 2026-12-24, with nothing else running. Against commit 892650e it changes documents, the phase_flag row's description and one comment of the detector, and no circuit, bench or logic. It ended SIGNOFF PASS, exit 0, with spec 52 of 52 in 1784 s and faults 4 of 4 in 305 s (report.json), and pytest passed 462 tests. The clone lay in /tmp with no shared folder beside it, so the lock check printed N/A there. `signoff lock` in the work tree on the same commit gave LOCK PASS. The datasheet's row writer, fed this run's values.csv, wrote the rows of the CI run of 892650e unchanged, so every figure agrees to the printed digits. The run took 35.5 minutes of wall-clock time. Its CPU time was not measured, because the run was not wrapped in `/usr/bin/time`, and the load average was read only three times: 0.2 just before the start, 8.1 eleven minutes in and 2.7 thirty-one minutes in.

The CPU-minutes below are taken from each bench's command.log under build/signoff/crebs/spec, as for the runs below. The search benches print the CPU time of their ngspice runs alone.

| Bench | tt | ss | ff |
|---|---|---|---|
| search (N = 20), ngspice only | 15.3 | 8.6 | 9.0 |
| loop | 11.4 | 10.8 | 13.3 |
| spur | 8.4 | 8.0 | 11.0 |
| vco | 7.7 | 8.7 | 7.5 |
| search_n12, ngspice only | 8.0 | 8.2 | 8.2 |
| model | 6.1 | 5.9 | 7.7 |
| pump | 3.8 | 3.6 | 4.9 |
| divider_fast | 3.8 | 3.6 | 4.1 |
| flow (no corner) | 11.9 |  |  |
| divider | 2.8 | 2.7 | 2.8 |
| divider_hold | 1.7 | 0.9 | 1.7 |
| ringnoise | 0.3 | 0.3 | 0.3 |
| dac | 0.2 | 0.2 | 0.2 |
| rtl | 0.1 |  |  |

The faults' reruns took 9.8 CPU-minutes for the flow, 1.6, 0.8 and 1.6 for divider_hold at tt, ss and ff, 0.2 at each corner for dac, and 9 CPU-s for rtl. Every bench took 0.68 to 1.07 times its CPU time in the run of 892650e below (the divider bench 0.68 to 0.76, on the same work). The load was read only three times, so the spread is not traced.

## Whole run of commit 892650e

`bash .ci/run` ran on a clean clone of commit 892650e in the same way, from 21:56 to 22:34 on 2026-12-23, with nothing else running. Against commit 3fc5974 it shares the rule that widens a frequency window between the oscillator bench and the ring fit, reads run A's table levels from the fit without a fallback, and changes documents. It ended SIGNOFF PASS, exit 0, with lock 2 of 2, spec 52 of 52 in 1894 s and faults 4 of 4 in 339 s (the check times in build/signoff/crebs/report.json), and its values.csv equals that of 3fc5974 in every figure. The run took 37.8 minutes of wall-clock time and 243.8 CPU-minutes (14629 CPU-s from `/usr/bin/time -v`), at a load average of 5.9 on average over 43 one-minute samples and 9.9 at its highest. That is 36.2 CPU-minutes under the plan's 280 and 22.2 minutes under its 60 minutes of wall time.

report.json gives each check's time but not each bench's, so the CPU-minutes below are taken from each bench's command.log under build/signoff/crebs/spec. The search benches print the CPU time of their ngspice runs alone.

| Bench | tt | ss | ff |
|---|---|---|---|
| search (N = 20), ngspice only | 16.9 | 9.1 | 9.4 |
| loop | 11.6 | 10.5 | 13.0 |
| spur | 8.5 | 8.0 | 10.8 |
| vco | 8.4 | 10.1 | 8.6 |
| search_n12, ngspice only | 8.2 | 8.4 | 8.6 |
| model | 6.1 | 5.5 | 7.5 |
| pump | 4.3 | 4.2 | 5.5 |
| divider_fast | 4.8 | 4.2 | 4.5 |
| flow (no corner) | 11.8 |  |  |
| divider | 3.8 | 4.0 | 3.7 |
| divider_hold | 1.8 | 0.9 | 1.8 |
| ringnoise | 0.3 | 0.3 | 0.3 |
| dac | 0.2 | 0.2 | 0.2 |
| rtl | 0.2 |  |  |

The faults' reruns took 10.7 CPU-minutes for the flow, 1.8, 0.9 and 1.9 for divider_hold at tt, ss and ff, 0.3, 0.2 and 0.2 for dac, and 0.2 for rtl. Every bench took 1.0 to 1.25 times its CPU time in the run of 3fc5974 below, on the same work (rtl aside, whose 0.1 and 0.2 CPU-minutes are too short to compare).

## Whole run of commit 3fc5974

`bash .ci/run` ran on a clean clone of commit 3fc5974 with an empty HOME, CI=true and a read-only copy of the shared folder beside it, from 21:14 to 21:50 on 2026-12-23, with nothing else running. Against commit 8a314a5 it holds bias_run from the sequencer in the RTL, the bias cell and every deck, five new logic bench cases, the model's wider ring fit window for slow bands and run A's ring table cut to the fit's levels. It ended SIGNOFF PASS, exit 0, with lock 2 of 2, spec 52 of 52 in 1772 s and faults 4 of 4 in 320 s. The run took 35.4 minutes of wall-clock time and 227.4 CPU-minutes (13642 CPU-s from `/usr/bin/time -v`), at a load average of 6.2 on average over 38 one-minute samples and 9.8 at its highest. That is 52.6 CPU-minutes under the plan's 280 and 24.6 minutes under its 60 minutes of wall time, so the ci-budget row is off signoff/pending. Every bench took within 0.9 CPU-minutes of its time in the run of c7e00bd, so the slower run of 8a314a5 below was not repeated.

The CPU-minutes below are taken from each bench's command.log under build/signoff/crebs/spec. The search benches print the CPU time of their ngspice runs alone.

| Bench | tt | ss | ff |
|---|---|---|---|
| search (N = 20), ngspice only | 15.5 | 8.7 | 9.2 |
| loop | 10.5 | 10.0 | 12.1 |
| vco | 8.2 | 9.4 | 8.0 |
| spur | 7.9 | 7.5 | 10.0 |
| search_n12, ngspice only | 8.2 | 8.4 | 8.5 |
| model | 5.7 | 5.3 | 7.0 |
| pump | 3.8 | 3.8 | 5.0 |
| divider_fast | 4.2 | 3.9 | 4.2 |
| flow (no corner) | 11.2 |  |  |
| divider | 3.1 | 3.2 | 3.0 |
| divider_hold | 1.6 | 0.8 | 1.6 |
| ringnoise | 0.3 | 0.3 | 0.3 |
| dac | 0.2 | 0.2 | 0.2 |
| rtl | 0.1 |  |  |

The faults' reruns took 10.3 CPU-minutes for the flow, 1.6, 0.8 and 1.6 for divider_hold, 0.2 at each corner for dac, and 0.1 for rtl.

## Whole run of commit 8a314a5

`bash .ci/run` ran on a clean clone of commit 8a314a5 in the same way, from 17:51 to 18:36 on 2026-12-23, with nothing else running. It differs from commit c7e00bd below only in an unused loop index of the jitter bench and in documents. It ended SIGNOFF PASS, exit 0, with lock 2 of 2, spec 52 of 52 in 2226 s and faults 4 of 4 in 419 s, and its values.csv equals that of c7e00bd in every figure. The run took 45.1 minutes of wall-clock time and 291.5 CPU-minutes (17490 CPU-s from `/usr/bin/time -v`), at a load average of 6.7 on average over 45 one-minute samples and 9.9 at its highest.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 14.6 | 13.7 | 17.1 |
| flow (no corner) | 13.2 |  |  |
| search (N = 20), ngspice only | 18.6 | 10.5 | 10.7 |
| search_n12, ngspice only | 9.4 | 8.9 | 9.0 |
| spur | 10.3 | 10.1 | 14.4 |
| vco | 9.7 | 9.9 | 10.5 |
| model | 8.2 | 8.4 | 10.3 |
| pump | 5.3 | 5.0 | 6.8 |
| divider_fast | 4.6 | 4.7 | 5.1 |
| divider | 3.5 | 3.4 | 3.5 |
| divider_hold | 2.3 | 1.3 | 2.0 |
| ringnoise | 0.4 | 0.4 | 0.4 |
| dac | 0.4 | 0.3 | 1.0 |
| rtl | 0.1 |  |  |

The faults' reruns took 13.2 CPU-minutes for the flow, 2.7, 1.5 and 2.3 for divider_hold, 0.6, 0.4 and 0.6 for dac, and 0.2 for rtl. Every bench took 1.2 to 1.6 times its CPU time in the run of c7e00bd, on the same work and at about the same load average, so the machine itself ran slower during this run. The cause is not visible from inside it. On this run the whole CI is over the 280 CPU-minute budget by 11.5 CPU-minutes, and on that of c7e00bd it is under by 53.

## Whole run of commit c7e00bd

`bash .ci/run` ran on a clean clone of commit c7e00bd with an empty HOME, CI=true and a read-only copy of the shared folder beside it, from 16:50 to 17:25 on 2026-12-23, with nothing else running. Against commit e7eb80f it holds the refitted block fits of the logic bench, the pump's boost ending on the lock detector's twelfth clean cycle, and the jitter bench's second solve of a stage noise point. The load average was 6.5 on average over the 36 one-minute samples and 9.7 at its highest. The run took 35.1 minutes of wall-clock time and 226.6 CPU-minutes (13596 CPU-s from `/usr/bin/time -v`). It ended SIGNOFF PASS, exit 0, with lock 2 of 2, spec 52 of 52 in 1745 s and faults 4 of 4 in 319 s. Its values.csv differs from that of commit e7eb80f only in the last digits of the model's loop figures and in the flow's slack (setup 0.2941 against 0.316 ns, hold 0.0238 against 0.0234 ns), which the logic's change moved.

The CPU-minutes below are taken from each bench's command.log under build/signoff/crebs/spec.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 10.8 | 10.5 | 12.8 |
| flow (no corner) | 10.9 |  |  |
| search (N = 20), ngspice only | 14.2 | 8.0 | 8.4 |
| search_n12, ngspice only | 7.3 | 7.2 | 7.6 |
| spur | 8.3 | 8.0 | 11.2 |
| vco | 8.0 | 8.6 | 8.8 |
| model | 6.2 | 5.9 | 7.8 |
| pump | 4.0 | 3.7 | 4.9 |
| divider_fast | 4.1 | 3.6 | 4.0 |
| divider | 3.0 | 2.9 | 3.0 |
| divider_hold | 1.7 | 0.8 | 1.7 |
| ringnoise | 0.3 | 0.3 | 0.3 |
| dac | 0.3 | 0.3 | 0.7 |
| rtl | 0.1 |  |  |

The faults' reruns took 10.3 CPU-minutes for the flow, 1.6, 0.8 and 1.6 for divider_hold, 0.3, 0.2 and 0.3 for dac, and 0.1 for rtl. Every bench took 0 to 13% more than in the run of e7eb80f, at about the same load. No stage noise point of the jitter estimate needed its second solve in this run (note Stage noise on a garbage operating point). The whole CI stays under its 280 CPU-minute budget with 53 to spare.

## Whole run of commit e7eb80f

`bash .ci/run` ran on a clean clone of commit e7eb80f with an empty HOME, CI=true and a read-only copy of the shared folder beside it, from 13:28 to 14:02 on 2026-12-23, with nothing else running. Against commit 47ba1ea it holds the mismatch draws by instance path, the held start of the transient decks, the pump's and hold divider's transmission gates and the detector's keepers and gate-chain flag timer. The load average was 6.6 on average over the 34 one-minute samples and 9.6 at its highest. The run took 33.9 minutes of wall-clock time and 216.9 CPU-minutes (13012 CPU-s from `/usr/bin/time -v`). It ended SIGNOFF PASS, exit 0, with lock 2 of 2, spec 52 of 52 in 1689 s and faults 4 of 4 in 310 s. Every figure of values.csv equals that of the run of commit ffb6d45 (12:48 to 13:24, 35.5 minutes, SIGNOFF PASS, CPU time not measured), which the README's table quotes.

The CPU-minutes below are taken from each bench's command.log under build/signoff/crebs/spec, as for the run of 47ba1ea, because report.json gives only each check's seconds (spec 1689 s, faults 310 s).

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 10.2 | 9.9 | 12.0 |
| flow (no corner) | 9.6 |  |  |
| search (N = 20), ngspice only | 14.1 | 7.6 | 8.1 |
| search_n12, ngspice only | 7.1 | 7.1 | 7.5 |
| spur | 7.6 | 7.1 | 10.6 |
| vco | 7.7 | 8.1 | 8.3 |
| model | 5.6 | 5.8 | 7.7 |
| pump | 4.2 | 3.9 | 5.2 |
| divider_fast | 3.7 | 3.5 | 4.1 |
| divider | 2.8 | 2.7 | 2.8 |
| divider_hold | 1.6 | 0.8 | 1.6 |
| ringnoise | 0.3 | 0.3 | 0.3 |
| dac | 0.3 | 0.3 | 0.8 |
| rtl | 0.1 |  |  |

The faults' reruns took 9.8 CPU-minutes for the flow, 1.6, 0.8 and 1.6 for divider_hold, 0.3, 0.2 and 0.3 for dac, and 0.1 for rtl. The pump bench grew from 2.7 to 3.2 CPU-minutes to 3.9 to 5.2 with its flag threshold sweep. The whole CI stays under its 280 CPU-minute budget with 63 to spare.

The run of commit 19324fa before these ended SIGNOFF FAIL, because the spur bench's held run stopped at tt and ff and the DAC fault's patch no longer applied to the pump (doc/notes/held-start.md). Commit ffb6d45 mends both.

## Whole run of commit 47ba1ea

`bash .ci/run` ran on a clean clone of commit 47ba1ea, the same way as the runs below, from 03:10 to 03:43 on 2026-12-23, with nothing else running. Against commit fdc0f80 it holds the detector's slvt gates outside its reset path, the keeper on the flag timer's start node and the bias cell's squared bypass edge (doc/notes/crossings-bias.md). The load average was 6.8 on average over the 34 one-minute samples and 10.1 at its highest. The run took 33.9 minutes of wall-clock time and 221.9 CPU-minutes (13313 CPU-s from `/usr/bin/time -v`). It ended SIGNOFF PASS, exit 0, with lock 2 of 2, spec 52 of 52 in 1647 s and faults 4 of 4 in 348 s.

The report (build/signoff/crebs/report.json) gives each check's time but no bench's own, so the CPU-minutes below are those that each bench printed at the end of its command.log under build/signoff/crebs/spec (cpu_s, its closing CPU line, the search benches' ngspice CPU time, or the flow's own total).

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 10.1 | 9.5 | 12.8 |
| flow (no corner) | 10.9 | | |
| search (N = 20), ngspice only | 15.3 | 8.5 | 9.1 |
| search_n12, ngspice only | 7.9 | 7.8 | 7.9 |
| spur | 8.2 | 7.3 | 10.5 |
| vco | 7.7 | 7.9 | 10.1 |
| model | 6.6 | 6.6 | 7.7 |
| pump | 2.8 | 2.7 | 3.2 |
| divider_fast | 3.2 | 3.1 | 3.3 |
| divider | 2.6 | 2.5 | 2.6 |
| divider_hold | 1.7 | 0.9 | 1.6 |
| ringnoise | 0.4 | 0.3 | 0.3 |
| dac | 0.3 | 0.2 | 0.3 |
| rtl | 0.2 | | |

The faults' reruns took 10.9 CPU-minutes for the flow, 1.6, 0.8 and 1.9 for divider_hold, 0.3, 0.2 and 0.3 for dac, and 0.2 for rtl. The spur bench at ff took 10.5 CPU-minutes against 17.3 in the run of fdc0f80, on the new mismatch draws. The cause of that drop was not looked into. The whole CI stays under its 280 CPU-minute budget with 58 to spare.

## Whole run of commit fdc0f80

`bash .ci/run` ran again on a clean clone of commit fdc0f80, which shares the datasheet's block writer and the search and seed tables' fit step between those make targets and changes nothing that a bench of the CI runs. The run went from 23:09 to 23:43 on 2026-12-22, the same way as the run below, with nothing else running. The load average was 6.8 on average over the 35 one-minute samples and 9.8 at its highest. The run took 34.1 minutes of wall-clock time and 228.9 CPU-minutes (13733 CPU-s from `/usr/bin/time -v`). It ended SIGNOFF PASS, exit 0, with lock 2 of 2, spec 52 of 52 in 1672 s and faults 4 of 4 in 341 s. Every figure of values.csv equals that of the run of 00cbf63.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 10.7 | 10.0 | 12.7 |
| flow (no corner) | 11.3 | | |
| search (N = 20), ngspice only | 14.9 | 7.9 | 8.7 |
| search_n12, ngspice only | 7.9 | 7.3 | 7.7 |
| spur | 10.3 | 7.6 | 17.3 |
| vco | 7.6 | 7.8 | 9.3 |
| model | 6.4 | 6.5 | 8.2 |
| pump | 2.8 | 2.7 | 2.9 |
| divider_fast | 3.4 | 3.4 | 3.4 |
| divider | 2.6 | 2.6 | 2.6 |
| divider_hold | 1.7 | 0.9 | 1.7 |
| ringnoise | 0.3 | 0.3 | 0.3 |
| dac | 0.3 | 0.2 | 0.2 |
| rtl | 0.2 | | |

The flow's fault took 10.8 CPU-minutes and 5.6 minutes of wall time. Every bench took about 5 to 20% more CPU time than in the run of 00cbf63 on the same benches, so this is the spread of one machine between runs, and the whole CI stays under its 280 CPU-minute budget with 51 to spare.

## Whole run of commit 00cbf63

`bash .ci/run` ran on a clean clone of commit 00cbf63, with an empty HOME, CI=true and a read-only copy of the shared folder beside it, from 21:46 to 22:17 on 2026-12-22, with nothing else running on the 8-core machine. The load average was 0.37 at the start, 6.8 on average over the 32 one-minute samples, 9.9 at its highest and 2.1 at the end. The run took 31.3 minutes of wall-clock time and 209.1 CPU-minutes (12544 CPU-s, user and system time from `/usr/bin/time -v`). It ended SIGNOFF PASS, exit 0. The spec check passed 52 of 52 items in 1535 s, and the four faults were caught in 311 s. It is the first whole run with the logic's flow bench and its fault.

| Bench | tt | ss | ff | minutes allowed |
|---|---|---|---|---|
| loop | 9.7 | 9.2 | 11.2 | 75 |
| flow (no corner, 3 threads, 6.6 minutes of wall time) | 10.7 | | | 15 |
| search (N = 20), ngspice only | 13.3 | 6.9 | 7.5 | 90 |
| search_n12, ngspice only | 6.7 | 7.0 | 7.3 | 90 |
| spur | 9.6 | 7.1 | 15.7 | 60 |
| vco | 7.2 | 7.2 | 8.8 | 45 |
| model | 6.0 | 5.4 | 7.3 | 45 |
| pump | 2.7 | 2.6 | 2.8 | 30 |
| divider_fast | 3.1 | 3.0 | 3.2 | 30 |
| divider | 2.5 | 2.5 | 2.3 | 30 |
| divider_hold | 1.6 | 0.8 | 1.6 | 20 |
| ringnoise | 0.3 | 0.3 | 0.3 | 20 |
| dac, its own pump runs | 0.2 | 0.2 | 0.2 | 15 |
| rtl | 0.2 |  |  | 30 |

| Fault | Bench rerun | tt | ss | ff |
|---|---|---|---|---|
| flow_early_derate_sign | flow (5.1 minutes of wall time) | 9.8 | | |
| counter_terminal_decode | divider_hold | 1.5 | 0.7 | 1.5 |
| pump_dac_bits_swapped | dac | 0.2 | 0.2 | 0.2 |
| sequencer_retry_unmarked | rtl | 0.2 | | |

The benches add up to about 194 CPU-minutes and the faults to 14, against the 209.1 that the whole run measured. The flow bench and its fault took 20.5 CPU-minutes, while the other benches took about 10 CPU-minutes less than in the run of 4d6d6e6, so the whole run grew by 10.6 CPU-minutes. Its wall time grew by 2.6 minutes, mostly in the fault phase, whose longest rerun is now the flow (311 s against 141 s). The whole CI is under the 280 CPU-minute budget with 71 CPU-minutes to spare, and under the plan's 60 minutes of wall time. The flow's own log gives the load it saw (9.0 during the rows, 1.8 during the fault).

## Whole run of commit 4d6d6e6

`bash .ci/run` ran on a clean clone of commit 4d6d6e6, with an empty HOME, CI=true and a read-only copy of the shared folder beside it, from 17:45 to 18:13 on 2026-12-22, with nothing else running on the 8-core machine. The load average was 0.00 at the start, 8.0 from the eighth minute to the twenty-sixth, 6.8 on average over the 29 one-minute samples, and 1.61 at the end. The run took 28.7 minutes of wall-clock time and 198.5 CPU-minutes (11907 CPU-s, user and system time of the script and every process it waited for, from `/usr/bin/time -v`). It ended SIGNOFF OPEN, exit 0. The spec check passed 48 of 52 items in 1544 s, the other four being the flow rows in signoff/pending, and the three faults were caught in 141 s. Every figure of the README's table came out the same to its printed digits as in the run of e535166.

This is the first whole run in which no bench reads another's runs. The model and loop benches each make their own block fits, the dac bench makes its own pump runs, and the two search benches each make their own first band probe.

| Bench | tt | ss | ff | minutes allowed |
|---|---|---|---|---|
| loop | 10.2 | 9.6 | 11.9 | 75 |
| search (N = 20), ngspice only | 14.6 | 7.7 | 8.0 | 90 |
| search_n12, ngspice only | 7.0 | 7.2 | 7.2 | 90 |
| spur | 10.2 | 7.4 | 16.5 | 60 |
| vco | 7.2 | 7.5 | 9.2 | 45 |
| model | 6.1 | 5.8 | 7.7 | 45 |
| pump | 2.8 | 2.7 | 3.0 | 30 |
| divider_fast | 3.4 | 3.2 | 3.5 | 30 |
| divider | 2.4 | 2.4 | 2.4 | 30 |
| divider_hold | 1.7 | 0.9 | 1.7 | 20 |
| ringnoise | 0.4 | 0.3 | 0.3 | 20 |
| dac, its own pump runs | 0.2 | 0.2 | 0.3 | 15 |
| rtl | 0.2 |  |  | 30 |

| Fault | Bench rerun | tt | ss | ff |
|---|---|---|---|---|
| counter_terminal_decode | divider_hold | 1.6 | 0.8 | 1.6 |
| pump_dac_bits_swapped | dac | 0.3 | 0.2 | 0.2 |
| sequencer_retry_unmarked | rtl | 0.2 | | |

The benches add up to 193 CPU-minutes and the faults to 5, against the 198.5 that the whole run measured. The whole CI is under the 280 CPU-minute budget, with 81 CPU-minutes to spare, and the ci-budget row is off signoff/pending. At 1.5 times this wall time the run would take 43 minutes, inside the 60 minutes that the plan allows with the logic's flow still to be added.

The times here are about half of those of the run of e535166 below, bench by bench, because that run had a loaded machine and this one an idle machine. A clean-clone run of commit 8918f28, which still shared its runs, took 25.8 minutes and 170 CPU-minutes on an idle machine of the same kind, and its per-bench times were not kept. The 28 CPU-minutes between that run and this one were not broken down by bench. The runs that are no longer shared are their likely cause: a second set of block fits for the model and loop benches at each corner, the dac bench's pump runs and one more band probe for the search benches. The search bench at tt still runs its windows twice (doc/notes/search-loads-straddle.md), so it takes twice the time of its other points.

## Whole run of commit e535166

`bash .ci/run` ran on a clean clone of commit e535166, with an empty HOME, CI=true and a read-only copy of the shared folder beside it, from 06:06 to 07:09 on 2026-12-22. It took 62.6 minutes of wall-clock time and 401 CPU-minutes (user and system time of the script and every process it waited for, from `/usr/bin/time -v`). The run ended SIGNOFF OPEN, exit 0. The spec check passed 48 of 52 items in 3279 s, the other four being the flow rows in signoff/pending, and the three faults were caught in 439 s. One flow run of the logic, on one or two cores, shared the machine for the last ten minutes, during the fault phase.

| Bench | tt | ss | ff | minutes allowed |
|---|---|---|---|---|
| loop | 17.9 | 14.7 | 25.3 | 75 |
| search (N = 20), ngspice only | 31.4 | 15.6 | 17.0 | 90 |
| search_n12, ngspice only | 13.2 | 13.1 | 13.4 | 90 |
| spur | 21.0 | 15.6 | 32.8 | 60 |
| vco | 14.3 | 16.2 | 20.6 | 45 |
| model | 9.0 | 11.8 | 7.9 | 45 |
| pump | 7.1 | 6.6 | 6.9 | 30 |
| divider_fast | 8.0 | 7.8 | 8.3 | 30 |
| divider | 5.4 | 5.9 | 6.0 | 30 |
| divider_hold | 3.8 | 1.8 | 4.3 | 20 |
| ringnoise | 0.7 | 0.6 | 0.6 | 20 |
| dac, its own runs | 0.0 | 0.0 | 0.0 | 15 |
| rtl | 0.4 |  |  | 30 |

The benches add up to 385 CPU-minutes, against 449 in the run of 87bad7c. Nominal runs now simulate each group of identical FinFET units on the same nodes as one instance with `m` set (README, Quick start), which took the loop from 79 to 58 CPU-minutes over the three corners, the model from 38 to 29, the pump from 30 to 21 and the search benches from 132 to 104. Nine nominal runs failed on the merged units and ran again on every unit (doc/notes/merged-units-timestep.md): the pfd and divider fits at ff in both the loop and the model bench, each then failing on every unit too and followed by the fit's own retry at a finer step cap, the bias start run of the model's drift figure at every corner (twice at ff, the second time after its own retry at a finer cap), and the spur probe at ff. The divider benches, which hold no repeated unit and whose method did not change, took from 7% less to 43% more than in the run of 87bad7c.

The first run with the merged units, on commit 287a70d from 05:12 to 06:02, ended SIGNOFF FAIL because the spur probe at ff stopped on a time step too small. Its spec check took 2720 s. Its per-bench times were lost with its folder.

### The 280 CPU-minute budget

This was the third recorded attempt at the budget, after the shared runs and short fault benches (461 CPU-minutes on 87bad7c) and the bands fitted on demand with aimed probes (470 on 13c592a). The budget is not met, and the two largest costs can't be cut in their present form without dropping a figure, a seed or a corner:

- The mismatch seeds take about 110 CPU-minutes over the three corners: the spur's sixteen null searches (18.4, 13.5 and 30.2 CPU-minutes at tt, ss and ff), the oscillator's eight bias seeds (10.9, 12.7 and 17.0) and the pump's seeds in the model and pump benches. Each unit of a seeded netlist draws its own threshold, so its units can't be merged, and a group drawn once with the sigma of the whole group would drop the mean shift that each unit's own draw gives in weak inversion.
- The search windows take about 104 CPU-minutes. Each window is a 16-cycle count on transistors at a step of about 4 ps, because no looser step kept the counts within 0.02 (doc/notes/search-bench-time.md), and at tt the two counts straddle 81, so the windows run twice to test the loads a count either side (doc/notes/search-loads-straddle.md).

These two alone come to about 214 of the 280, which leaves about 66 for the loop (58), the model (29), the three divider benches (51), the pump (21) and the nominal parts of the vco and spur benches (about 20). At 1.5 times the wall time measured here the run would take 94 minutes, inside CI's 120-minute limit. The row stays listed as unmet in signoff/pending with this run's 401 CPU-minutes.

## Merged units at tt, before the whole run

Each bench ran at tt on the tree of commit 5ac4d7d, in a copy of the working tree, as `/usr/bin/time python3 -m benches.BENCH --corner tt` (the search benches with `--targets 20` and `--targets 12`, the divider with `--part band`, `fast` or `hold`), eight benches at a time on the 8 cores. The loop and model benches shared their fits through build/shared as in CI. The CPU-minutes below set them against the CI run of 87bad7c, which has the same circuits with every unit simulated.

| Bench | CI run of 87bad7c | units merged | figures at tt |
|---|---|---|---|
| loop | 22.4 | 15.3 | charge_dev_pct 18.49 (18.50), gain_error_pct 1.772 (1.756), the other figures the same to four digits |
| search (N = 20), windows twice | 37.1 | 30.7 | the same |
| search_n12 | 17.6 | 16.8 | the same |
| spur | 20.5 | 20.9 | spur_dbc -72.34 (-72.35) |
| vco | 17.3 | 16.7 | the same |
| model | 15.7 | 11.3 | lock_new_us 1.306 (1.278), the others the same to four digits |
| pump | 10.0 | 6.3 | the same to five digits |
| divider_fast | 6.7 | 7.6 | the same |
| divider | 5.8 | 6.2 | the same |
| divider_hold | 3.4 | 3.8 | the same |
| ringnoise | 1.4 | 0.6 | the same |

The loop, model and pump benches, whose runs carry the pump and the bias cell, fell by 25 to 37%. The seeded runs (the spur's sixteen null searches, the oscillator's eight bias seeds and the pump seeds) still simulate every unit, because each unit draws its own threshold, so the spur and vco benches kept their times. The divider benches hold no repeated unit, and their rise is the load of eight benches at once. The model's lock time at tt moved by 28 ns, seven reference cycles, for a change of 4e-5 in the fitted bandwidth, so that figure steps between 1.278 and 1.306 µs with the last digits of the fits. It stays inside its 1.5 µs row either way.

## Whole run of commit 87bad7c

`bash .ci/run` ran on a clean clone of commit 87bad7c, with an empty HOME, CI=true and a read-only copy of the shared folder beside it, from 01:02 to 02:12 on 2026-12-22, with nothing else running. It took 69.5 minutes of wall-clock time and 461 CPU-minutes (user and system time of the script and every process it waited for, from `/usr/bin/time -v`). The run ended SIGNOFF OPEN. The spec check took 3897 s, and the three faults were caught in 227 s: the counter's terminal decode gave hold_count errors at every corner, the swapped DAC bits gave dac_bits about 100%, and the unmarked retry failed one logic bench case.

| Bench | tt | ss | ff | minutes allowed |
|---|---|---|---|---|
| loop | 22.4 | 22.0 | 34.9 | 75 |
| search (N = 20), ngspice only | 37.1 | 18.8 | 22.0 | 90 |
| search_n12, ngspice only | 17.6 | 18.2 | 18.7 | 90 |
| spur | 20.5 | 15.4 | 30.2 | 60 |
| vco | 17.3 | 17.2 | 19.4 | 45 |
| model | 15.7 | 15.1 | 7.2 | 45 |
| pump | 10.0 | 9.9 | 10.3 | 30 |
| divider_fast | 6.7 | 6.0 | 6.4 | 30 |
| divider | 5.8 | 5.9 | 5.5 | 30 |
| divider_hold | 3.4 | 1.4 | 3.0 | 20 |
| ringnoise | 1.4 | 1.7 | 1.5 | 20 |
| dac, its own runs | 0.0 | 0.0 | 0.0 | 15 |
| rtl | 0.5 |  |  | 30 |
| Faults: divider_hold, dac and rtl reruns | 9.6 in all | | | |

The benches add up to 449 CPU-minutes. The whole CI is still over the 280 CPU-minute budget, which stays listed as ci-budget in signoff/pending. At 1.5 times the wall time measured here the run would take 104 minutes, inside CI's 120-minute limit by only 16 minutes. The last pump point started after every other point of the spec check, so the wall time is longer than the CPU time over 8 cores (58 minutes). The minutes allowed are those of the configuration after this run, which raised the search benches from 60 to 90 because the search bench at tt needs 37 CPU-minutes when its windows run twice.

The changes since the run of 13c592a cut the fault phase from 28.6 to about 3.8 minutes and the model bench's fits, but the bias cell's filter bypass and its two new oscillator rows added cost elsewhere:

- Identical runs of a corner are made once and read by the other benches from build/shared (spice.shared). The model and loop benches share every ring, pump, detector and divider fit run, the DAC bench reads all its pump runs from them (its own CPU time is under a second), and the two search benches share their first band probe. The spur bench's ring bands use other time steps than the fit's and are not shared.
- The pump DAC fault reruns the DAC bench (about 1 to 2 CPU-minutes a corner) instead of the model bench (about 15), and the counter fault reruns the divider's hold runs (1.4 to 4 CPU-minutes) instead of its band runs (about 6).
- The vco bench carries the first-window and drift rows of the bias over eight seeds, and its band sweep runs the ring alone with ib_ring from one recorded run of the bias. It takes 17 to 19 CPU-minutes a corner here, against 12 to 15 alone on a loaded machine.
- The search bench at tt ran its windows twice, because the two counts lie either side of 81 (doc/notes/search-loads-straddle.md), so it took 37 CPU-minutes there. No looser time step of the windows kept their counts within 0.02 (doc/notes/search-bench-time.md).

The run of commit 3537a77 just before, on the same circuits, took 66.8 minutes and 427 CPU-minutes, with its faults in 347 s, and stopped the search bench at tt on the loads that this commit mends.

## Whole run of commit 13c592a

`bash .ci/run` ran on a clean clone of commit 13c592a, with an empty HOME, CI=true and a read-only copy of the shared folder beside it, from 18:50 to 20:20. It took 89.5 minutes of wall-clock time and 470 CPU-minutes (user and system time of the script and every process it waited for, from `/usr/bin/time -v`). One more simulation, the loop bench at ff on the tree with the fix below, shared the machine for the last 40 minutes, and six bench runs of the same tree ended just before the CI started, so these times are somewhat above an idle machine's. The spec check took 3610 s. Its verdict was an error, because the loop bench at ff found no operating point for its preset with the ring's bands fitted on demand (`doc/notes/loop-ring-filter-preset.md`). That change was taken out, and the loop bench at ff on the tree without it passed every row in 2062 CPU-s (`python3 -m benches.loop --corner ff`). Every other item passed or stands in signoff/pending. The three faults were caught in 1714 s: the counter decode gave 9 divide errors at every corner, the swapped DAC bits moved the bandwidth after trim out of its rows (3.92 to 4.23 MHz at ss), and the unmarked retry failed one logic bench case. The run ended SIGNOFF FAIL, exit 2, for the loop bench at ff alone.

| Bench | tt | ss | ff | minutes allowed |
|---|---|---|---|---|
| loop | 24.1 | 23.5 | 34.4, from the separate run | 75 |
| search (N = 20), ngspice only | 19.5 | 19.8 | 20.2 | 60 |
| search_n12, ngspice only | 17.6 | 19.1 | 19.1 | 60 |
| spur | 18.9 | 13.5 | 25.5 | 30 |
| model | 15.0 | 11.9 | 16.7 | 45 |
| vco | 15.5 | 15.2 | 15.2 | 20 |
| pump | 11.9 | 11.3 | 12.0 | 30 |
| divider_fast | 7.3 | 7.6 | 7.3 | 30 |
| divider | 5.7 | 5.9 | 6.0 | 30 |
| divider_hold | 3.7 | 1.7 | 3.8 | 20 |
| ringnoise | 0.7 | 0.7 | 0.8 | 20 |
| rtl | 0.4 | | | 30 |

The benches add up to about 430 CPU-minutes, against 199 in the run of 0db5105. The spur bench (58 CPU-minutes), the oscillator seeds (vco, 46) and the pump's degenerated cells, which slow the pump bench and every fit of the pump, are the new costs, and the search benches took about 1.6 times as long as in that run on the same circuits, as every unchanged bench did. The whole CI is over the 280 CPU-minute budget, which stays listed as ci-budget in signoff/pending. At the wall time measured here, 1.5 times would be about 134 minutes, over it, so a machine 1.5 times slower would not finish inside CI's 120-minute limit. The fault phase alone took 28.6 minutes, most of it the model bench's three reruns for the swapped DAC bits. Every bench whose method did not change since 0db5105 took about 1.6 times its CPU time there (divider 5.7 against 3.5 CPU-minutes at tt, divider_fast 7.3 against 4.4, ringnoise 0.7 against 0.5), so this machine or its load gives longer times than the machine of that run.

## Bench times at tt after the ring and offset changes

Each bench below ran alone at tt as `/usr/bin/time -v python3 -m benches.BENCH --corner tt` (the search benches as `python3 -m benches.search --targets 20` and `--targets 12`), one or two side by side, in a copy of the tree made with `git archive`. Before is commit dfb14d2, and after is commit 012a291 with the changes described below (the spur bench ran on the same tree less the loop's two-code aim in `model.fit.Fit.nearest_band`, which it does not call). CPU is the user and system time of the bench and every process it waited for. Other simulations loaded the machine to about 7 on 8 cores throughout. The loop and search benches before the changes took 29.5 and 20.8 CPU-minutes (the search counted as ngspice only), against 15.8 and 11.8 in the whole run of 0db5105 on the same circuits, so every time here is about 1.8 times what an idle machine gives. The load also moves a bench's time by 10 to 15% from one run to the next, which is more than some of the changes save.

| Bench | Before (CPU-s) | After (CPU-s) | Where the time changed |
|---|---|---|---|
| loop | 1768 | 1701 | ring 375 before, 109 after (4 bands of 16); run A 540 and 612, run B 692 and 784, which is the load |
| spur | 935 | 793 | ring 144 before, 103 after (5 bands of 7); 48 final runs of the seeds before, 45 after |
| search (N = 20) | 1246 | 1358 | 3 band probes after 4; the windows are the same run, so the rise is the load |
| search_n12 | not run | 1282 | 3 band probes (8, 13 and 12), where the old order takes 4 (8, 12, 14 and 13) on the same band frequencies |
| model | not run | 880 | nothing: the logic reads all 16 bands, so the model bench still fits them all (ring 395, pump seeds 91 and jitter estimate 139 CPU-s) |

The printed figures at tt are the same before and after, except the spur's, which moved by less than a tenth of a dB:

| Bench | Figures before | Figures after |
|---|---|---|
| loop | settle_ns 180.013, power_mw 2.3098, count_errors 0, charge_errors 0, model_error_pct 3.38129, gain_error_pct 4.26153, model_error_b_pct 1.97531 | the same |
| spur | spur_dbc -66.5927, spur_nominal_dbc -80.708, spur_seed_dbc -66.5927 | -66.6488, -80.684, -66.6488 |
| search (N = 20) | errors 0, x_n20 80.8782, hold_settle_ns 22.6463 | the same |
| search_n12 | not run | errors 0, x_n12 48.2603, hold_settle_ns 22.6463 |
| model | not run | lock_new_us 1.21, lock_fallback_us 3.506, fallback_margin_mv 61.3857, bw_min_mhz 7.64324, bw_max_mhz 8.73551, pm_min_deg 61.6276, step_settle_ns 236, bw_seed_min_mhz 5.17368, bw_seed_max_mhz 8.69796, pm_seed_min_deg 61.6608, jitter_ps 1.70681 |

### Changes

- The loop and spur benches run the ring fit's bands on demand (`model.fit.RingBands`), each band by the fit's own deck and step rules when it is first read. Because the bands slow as the code rises, the loop's preset band (the band nearest 5 GHz at vdd/2) and the band that the search keeps at N = 12 and 20 lie next to the target, and each band read is the one predicted from the bands already run, with the frequency taken to fall as 1/(code + 9). A band whose slower neighbour has run takes its time step from it, as the whole fit does, so the loop's band 3 and the spur's bands 12 and 4 at tt have the whole fit's rows to the printed digit.
- The spur bench's bands before this change took their steps from another rule, so its N = 12 trim moved from 0.4072 to 0.4071 V and from 3.586 to 3.591 GHz/V (0.01 dB of spur). The worst seed's spur moved by 0.06 dB because its final run accepted a different residual.
- A seed of the spur bench starts its offset search at N = 20 from its own null at N = 12, moved as the nominal null moves. At tt this saved a final run for seeds 1, 3 and 6. A start predicted from each seed's DC pump currents was tried and gave no saving (see the note on the spur bench, Static phase offset).
- The search benches aim each band probe at the predicted band, which saves one 12 ns probe of four at both N at tt. The windows were not shortened. Each run holds two 64 ns windows at the design's count, and the ways to cut it (a second counter in the same window, a shorter start ahead of the first window, a coarser step) change the circuit or the accuracy that the windows judge.

### Projected whole CI

The projection takes the whole run of 0db5105 for the benches whose method has not changed since (pump, the three divider benches, ringnoise, rtl and two of the faults) and, for the others, this session's tt time divided by 1.8 at each of the three corners. The vco bench was not run here. Its figure is the CI run of bf52757 (747, 716 and 781 CPU-s at a load of about 10), divided by 1.8 the same way.

| Bench | CPU-minutes, three corners | Source |
|---|---|---|
| loop | 47.3 | after, 1701 CPU-s at tt |
| search (N = 20) | 37.7 | after, 1358 CPU-s at tt |
| search_n12 | 35.6 | after, 1282 CPU-s at tt |
| model | 24.4 | after, 880 CPU-s at tt |
| spur | 22.0 | after, 793 CPU-s at tt |
| vco | 20.8 | CI run of bf52757 |
| pump, divider_fast, divider, divider_hold, ringnoise, rtl | 46.3 | CI run of 0db5105 |
| faults (divider and rtl reruns) | 11.4 | CI run of 0db5105 |
| fault pump_dac_bits_swapped (the model bench at three corners) | 24.4 | as the model bench |
| whole CI | 270 | |

The projection is about 270 CPU-minutes, under the 280 CPU-minute budget by less than the uncertainty of the 1.8 load factor, so only a whole CI run on a clean clone and an idle machine can show that the budget holds. At the 0db5105 run's ratio of wall time to CPU time (40.8 minutes for 227 CPU-minutes), 270 CPU-minutes would take about 49 minutes, or 73 minutes at 1.5 times, inside CI's 120-minute limit. The vco bench (about 21 CPU-minutes) and the model bench with its fault (about 49) are now the largest costs that no change here touched. The model bench's sixteen ring rows equal those of the loop bench's whole fit before the change, band by band, so moving the ring's run into `model.fit.ring_row` changed nothing, and its figures at tt equal those of the 0db5105 run where that run has them.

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
