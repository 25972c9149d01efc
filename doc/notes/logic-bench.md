# Logic bench and model bench

The logic bench (`python3 -m benches.rtl`) runs crebs_ctrl in Icarus under cocotb around the edge-by-edge loop model. The harness in tests/rtl/harness.py drives the 250 MHz reference itself, with rising edges at multiples of 4 ns from the start of each case. On every rising edge it reads the logic's outputs, turns them into the model's controls, and advances the model to the next rising edge. The model's events (fdiv, early, lk and cnt_q) are then written into the logic at their own times inside that cycle, never on a clock edge. Register writes and the release of reset come on the falling edge, so the logic samples them on the next rising edge.

Every case starts from reset, writes N, the fallback window and start (with the mode), and is judged from a trace of one entry a reference cycle. Lock time is measured from the release of reset, or from the write or frequency jump that restarted the sequence, to the rising edge on which lock is asserted. All cases run in one simulation, because loading the model's packages into Icarus costs about 5 s and a case about 0.5 s.

## Checks

Every case is held to these rules, taken from the control logic's description:

| Rule | Limit |
|---|---|
| Reference cycles from a tap change (hold on, move to tap 0, move to the closing tap) to the next count or closing | at least 10 |
| Closing: pfd_clr, cnt_rst and hold fall and pump_en rises on one edge, divider set to M = N div 4, S = N mod 4 | exact |
| pump_en low and pfd_clr high while the hold divider is on | always |
| Phase flags clear, with the loop closed, before each lock assertion (the flag reaches the logic two cycles late) | at least 32 |
| Lock held to the end of the run | 64 cycles |
| Model output over the last 20 cycles | N · 250 MHz within 0.1% |
| One divider edge nearest each reference edge | last 32 cycles |
| Phase error over the last 20 cycles | within 10 ps of its mean, mean within 150 ps |
| Locked vtune (all cases but the fallback runs of the model bench) | 0.3286 vdd to 0.6714 vdd |
| Closing tap against the locked vtune in the fitted tap scale | within 1.5 taps |
| lol, unless the case jumps the ring's frequency | never |
| Lock after a write while locked | falls within 4 cycles |
| vtune, from the closing on (late_restart_ss_n20) | never at either rail |
| First detector error after the closing (late_restart_ss_n20) | at least 3.5 ns |
| Closing tap (slow_close cases) | tap 7 |
| Lock from release (slow_close cases) | within 1.35 µs, the new mode's budget in the plan |
| First search count after bias_en rises (bias_wait) | exactly 41 cycles, the bias step of 40 with hold on at tap 7 throughout, then the counter's reset |
| First search count after a loss of lock or a register write (bias_wait) | within 14 cycles, with bias_en held high |
| bias_run after each rise of bias_en (every case) | rises once, exactly 36 cycles later, 4 before the first window's counter reset, and stays high until bias_en falls in reset |
| bias_run after a register write in the first hold step, before it rose | rises 6 cycles after the write, 4 before the restarted hold step's counter reset |
| bias_run with bias_en low | always low |

A case that does not lock within its limit (800 reference cycles in the new mode, 250 + 12 W in the fallback mode, counted from the last restart) fails.

## Cases

| Case | Fit | What it shows |
|---|---|---|
| new_n12, new_n16, new_n20 | tt | new mode from reset |
| fallback_n12, fallback_n20 (W = 80), fallback_n16 (W = 160) | tt | fallback mode from reset |
| end_band_ss_n19, end_band_ss_n20 | ss | end bands at the slow corner, cal_fail low and vtune in the lock window |
| end_band_ff_n12 to end_band_ff_n14 | ff | end bands at the fast corner, the same |
| window_ff_n13 to window_ff_n16, new mode (15, 16) and fallback at W = 80 and 160 | ff | every window setting at N = 13 to 16 locks inside the lock window |
| no_band_n20 | tt, ring scaled so that code 0 runs at 2.9 GHz at 0.6714 vdd | cal_fail after exactly two calibrations, closed at tap 7, lock never claimed |
| n_in_window2 | tt | N written from 12 to 20 in the second search window: restart, lock at 20 |
| mode_in_window3 | tt | fallback mode written in the third window: restart, fallback search, lock |
| n_while_locked | tt | N written from 16 to 12 in lock: lock falls, relock at 12 |
| reset_in_trim | tt | reset 20 cycles after the move to tap 0, then a new start |
| bias_wait | tt | the bias step from reset, then a frequency jump in lock and a write of N = 12 in the second lock, each a relock from the hold step with the bias left on |
| frequency_jump | tt | ring frequency times 0.85 in lock: lol, new search, relock |
| bias_run_write_in_bias, bias_run_write_in_hold, bias_run_write_at_opening, bias_run_write_after_opening | tt | N written from 16 to 20 on the 20th, 34th, 36th and 37th edge after bias_en: the bias step runs on, or the hold step restarts and bias_run opens 40 and 42 cycles after bias_en, or it stays open |
| bias_run_reset_in_hold | tt | reset on the 34th edge after bias_en, before bias_run opens, then a new start that opens it 36 cycles after the new bias_en |
| late_restart_ss_n20 | ss | the divider restarts one reference period (4 ns) after the closing edge, so the loop closes with about 3.75 ns of error (R3) |
| slow_close_ss_n12_p0 to p75, slow_close_ss_n20_p0 to p75 | ss | the ring slowed as the trim starts, so the kept band runs one search count (1/(4N)) below the target at tap 7, and the pump scaled on closing for a crossover 24% below the trimmed one, at four ring phases of the divider restart (R10) |

bias_run is also judged across the sequence's other restarts, where it must stay high: register writes in n_in_window2, mode_in_window3, n_while_locked and bias_wait, the calibration retry in no_band_n20 (the only case that retries), relocks after loss of lock in frequency_jump and bias_wait, and the reset in reset_in_trim, after which it opens again 36 cycles after the new bias_en. The bench prints where bias_run opened in every case and tallies the delays at the end.

The four slow_close cases at N = 12 miss (see the note on slow closing at ss). Their kept band would lock above the lock window, so the logic closes on the next faster band at tap 5 and locks inside the window 1.270 to 1.290 µs after release, but the cases require closing at tap 7 (`python3 -m benches.rtl` on commit 6e23fff, model with the RTL). signoff/pending lists each of them under a key logic-miss-CASE, and the bench counts such a case as a listed miss (listed_misses) rather than a failure. A listed case that passes is reported so that its row can be taken off the list, and a key that names no case stops the bench.

The fits are committed in tests/cases/fit_tt.json, fit_ss.json and fit_ff.json. Each file names the command that wrote it. The present files were written on commit d3a5321 (note Logic bench on refitted blocks). Write them again after any change to a block that the model fits:

```
python3 -m model.fit --corner tt --write tests/cases/fit_tt.json
```

## Running

`python3 -m benches.rtl` runs every case and the Icarus reset test and prints failures, listed_misses, cases and unknown_outputs. Add `--case NAME` (more than once if you like) to run some cases, and `--folder` to choose the run folder (default build/run/rtl). Each case leaves its settings and result in a folder of its own. A case that fails is printed with its reasons and counted, and the bench exits non-zero only when it can't run (no fit, no simulator, a missing or garbled result).

The model bench (`python3 -m benches.model --corner CORNER`) fits every block at the corner, writes the fit beside its runs, and runs the logic around the model: the new mode at every N from 12 to 20 at four divider start phases, and the fallback mode at N = 12, 16 and 20 with both windows. It prints lock_new_us, lock_fallback_us, fallback_margin_mv (least distance of a fallback lock from the edges of the 0.20 to 0.50 V tuning window), bw_min_mhz, bw_max_mhz and pm_min_deg (crossover and phase margin from the trimmed code's fitted current and the ring's local gain at the locked vtune, N = 12 and 20), step_settle_ns and cpu_s. step_settle_ns is the worst settling into 10 ps after a 0.25 ns step in the model's closed loop, for each trim of N = 12 and 20, at the trimmed pump current and at 0.7 and 1.3 times it (R2), measured as the loop bench measures settle_ns. A run that fails leaves the figures that need it unprinted, and the bench exits non-zero. `--plot` also writes doc/plots/calibrated_lock.png from the run at N = 20, and `--fit FILE` reuses a fit outside sign-off.

## Planted slips

Each of these slips was planted in a copy of the RTL, and the whole logic bench was run on it with the committed fits. The bench caught every one (27 cases, before the R3, R10 and bias_run cases were added):

| Slip | Cases failed |
|---|---|
| 8 cycles of settling after a tap change | all 27 |
| no retry after a failed calibration | no_band_n20 |
| writes to the mode and window registers ignored while busy | mode_in_window3 |
| lock after 16 clear cycles | 26 (every case that locks) |
| pfd_clr released one cycle after the pump | all 27 |
| loop always closed at tap 7 | 9 (those that lock below 5.5 taps) |
| search decision inverted | 26 |
| loss of lock never detected | frequency_jump |
