# Logic bench on refitted blocks

The logic bench reads the committed block fits in tests/cases. They had been made on commit dd8059a, before the pump's and hold divider's transmission gates and the detector's gate-chain flag timer. The three fits were made again on commit d3a5321 with `python3 -m model.fit --corner CORNER --write tests/cases/fit_CORNER.json` (block fits of the schematic, 210 to 360 CPU-s each). No circuit changed after that commit, so these fits are those of the present netlists and are now committed.

On them the logic bench failed one case besides its four listed misses: late_restart_ss_n20 (N = 20, fit ss, divider restarted one reference period late). Its model output over the last 20 cycles was 4.9965 GHz, 0.123% from 5.00 GHz, against the bench's 0.1%.

## Cause

Each field of the new ss fit was set back to its old value, one at a time, and the case was run again (logic bench harness, model with the RTL, 4 CPU-s for all of them). Only the early flag threshold (pfd_flag_early_s, 196 ps back to 156 ps) made the case pass. Every other field kept it failing, and the old fit with only the new flag thresholds failed. A sweep of the threshold on the new fit passed at 150 and 155 ps and failed from 160 ps (0.101%) to 195 ps (0.123%).

The case closes with a 3.6 ns error, and vtune runs from 0.302 to 0.546 V and back. The error then decays with a time constant of about 140 ns. It falls from 190 to 155 ps between 80 and 112 ns after the closing, while the ring is still 1.0 to 0.7% slow. The lock detector counts 32 clean cycles from the first error under the threshold. With the gate chain's 195 ps at ss that run starts about 9 cycles sooner than at 155 ps, so lock was claimed at cycle 326 with the ring 0.07% slow and a phase error of 75 ps.

The logic halved the pump on the edge where it claimed lock. That step took vtune down by the phase error's share of the pump current through R. In the trace the error went from 75 to 113 ps and the ring from 0.07% to 0.21% slow within 12 cycles, and 64 cycles later it was still 0.123% slow. On the old fit the same step came 9 cycles later, and the case passed with 0.097%, so it had been 0.003% from failing.

The flag threshold is the transistors' own (107 ps at ff to 193 ps at ss, note Detector keepers and the lock flag's gate-delay timer), and no gate chain keeps it nearer 150 ps at both ends. The fault was in the logic, which claimed lock on a loop whose gain it changed on the same edge.

## Attempts

Each row is the whole logic bench (`python3 -m benches.rtl`, model with the RTL, 8 to 17 CPU-s) on the new fits, and in rows 3, 5 and 6 also on the old ones. The last two rows also ran the model bench's 36 lock cases of the new mode (N = 12 to 20, four restart phases) through the same harness on the block fits of each corner, the ss fit being that of a model bench run on this logic.

| Attempt | Change | late_restart_ss_n20 | Other cases |
|---|---|---|---|
| 1 | Boost ends on the 16th clean cycle, lock after 32 clean cycles as before | 0.117% off, fails | all pass |
| 2 | Boost ends on the 16th clean cycle, lock after 32 more | passes | every lock 64 ns later, slow_close_ss_n20 at 1.362 to 1.374 µs against its 1.35 µs budget |
| 3 | Boost ends on the 8th clean cycle, lock after 32 more | passes | every lock 32 ns later, all pass on the new fits, slow_close_ss_n20 at 1.362 to 1.374 µs on the old ones |
| 4 | Boost ends on the 4th or 6th clean cycle, lock after 32 clean cycles | passes | slow_close_ss_n20 at up to 1.386 µs on the new fits, because the step raised flags and restarted the run |
| 5 | Boost ends on the 8th clean cycle, lock after 32 clean cycles | passes | all pass on both fit sets, but the step raised flags at ss, N = 12 and at ff, N = 14, and the model bench's worst lock rose from 1.226 to 1.306 µs at ss (new_n12_p75) and from 1.262 to 1.290 µs at ff |
| 6 | Boost ends on the 12th clean cycle, lock after 32 clean cycles | passes, 0.052% off (0.043% on the old fits) | all pass on both fit sets, and every lock time of the logic bench and of the model bench's cases is unchanged (worst 1.230, 1.226 and 1.262 µs at tt, ss and ff) |

The logic now takes attempt 6 (rtl/crebs_lock.sv, output steady, which ends the boost in rtl/crebs_sequencer.sv). Lock is still claimed after 32 clean cycles in a row, and at least 20 of them run at the final pump current. In late_restart_ss_n20 the boost ended at cycle 306, the step raised flags, and lock came at cycle 353 (1.406 µs after release), against cycle 326 and a failed check before. The sequencer's fault patch (tests/faults/sequencer_retry_unmarked.patch) still applies and fails no_band_n20. The logic passes rtl/check.sh with no latch.
