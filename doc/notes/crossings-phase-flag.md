# Phase flag with passives against transistors

## Bounded flag timer

The bounded timer below was the third design attempt, and it is not in the detector now. It met the phase flag at every crossing, but it stopped run A of the loop bench at tt and ff, so it was taken out (see Taken out, below).

The flag timer of crebs_pfd is the resistor rtime ({72k*rscale}) into the gate capacitance of a 10-fin inverter, read by a minimum inverter (tick). The gate capacitance rises at ff and falls at ss, against rscale, so the threshold holds at the three corners only because the passives move with the transistors there. At a crossing they move apart, and R times C moves by the whole passive step.

The timer was bounded by a chain of 13 long-channel inverters (crebs_pfd_lag, l = 84 nm) started by run, the same signal that starts the RC delay:

| Tap | Action | Why |
|---|---|---|
| lag5, twice inverted (hold) | a 2-fin pull-down holds tick low until the tap | fast passives on slow transistors would tick at about 110 ps |
| lag13, inverted (late) | a 2-fin switch from tn to runb discharges the timer node | slow passives on fast transistors would tick past 200 ps |

The flag threshold is then the RC delay clamped between the two taps. Gate delays move with the transistors alone, so the early tap sits below the RC tick at ss and the late tap above it at ff, and neither acts at tt, ss or ff. The late switch is returned to runb instead of the rail, so it opens again as soon as the start flop clears. A late tap that arrives after a normal tick therefore cannot clock the sampling flop a second time. Note that the hold device fights xt1 only when the RC delay is shorter than the early bound, which happens at fast passives on slow transistors.

## Cause of the missed row

With slow passives on fast transistors (ff, 0.735 V, -40 °C, rscale = cscale = 1.2) the pump bench's phase_flag row gave 4 errors (`make crossings` on commit 8a96a0d, schematic). The detector's fit deck (model/decks/pfd.sp, detector alone, loaded by the steering switch gates) was run with the divider swept from 80 to 240 ps in 10 ps steps of both signs on scratch copies of the circuit on commit 28d965f (schematic). The unchanged circuit gave these thresholds, each the middle of the last quiet and the first flagged error:

| Condition | Threshold |
|---|---|
| tt | 144 to 146 ps |
| ss | 154 to 156 ps |
| ff | 144 to 146 ps |
| fast and hot at low supply (ff_hot) | 134 to 136 ps |
| fast passives on slow transistors (ss_passives) | 114 to 116 ps |
| slow passives on fast transistors (ff_passives) | 204 to 206 ps |

The RC delay from runb to tick alone, in a scratch transient of the same resistor, load and inverters, was 119 ps at ff and 168 ps at ff_passives (1.42 times), and 129 ps at ss against 93 ps at ss_passives. The fit deck found no operating point at slow and cold (node ref), so that crossing has no threshold from it.

## Design attempts

| Attempt | Change | Result | Cause |
|---|---|---|---|
| 1 | Bounds from a chain of two-stack inverters (l = 42 nm), taps 3 and 8; tick made a NOR of tn and the early tap | thresholds 124 to 126 ps at tt and ss, 114 ps at ff_hot and 106 to 114 ps at ss_passives; no operating point at ff or ff_passives | The NOR's input threshold is higher than the inverter's, so on the slow RC ramp it ticked 25 ps early at every corner. The off stacks leave floating nodes that the operating point loses at -40 °C. |
| 2 | Single-device chain (l = 84 nm); early bound through the tick gate's pull-up, first as a series switch and then as a driven source, with rtime cut to 63k to restore tt | 144 to 146 ps at tt, 164 to 166 ps at ss, 134 to 136 ps at ff, 135 to 145 ps at ff_hot and at ss_passives, 174 to 176 ps at ff_passives | Every crossing was inside 100 to 200 ps, but ss and ff moved 10 ps toward the test errors, because the pull-up's series device changed how the tick inverter follows the slow ramp over process. With the series switch the early bound held tick 70 ps after tn crossed (ss_passives 174 ps), and two versions found no operating point at ff or ff_passives. |
| 3 | The design above: rtime and xt1 unchanged, a pull-down on tick for the early bound and a switch across rtime for the late bound | met (table below) | |

Attempts 1 and 2 were judged on the fit deck's sweep only. Attempt 3 was checked on the fit deck at errors of ±149 to ±151 ps at tt, ss and ff and then on the pump bench. They were flagged at ff and quiet at ss, as on the unchanged circuit, and quiet at tt, where the unchanged circuit flagged them, so the threshold at tt rose by a few picoseconds past 149 ps.

## Pump bench on the bounded timer

Each run below is `python3 -m benches.pump` on commit fc48379 (schematic), one at a time on one core, with the crossing's environment as in the Makefile's crossing rule.

| Run | phase_flag | pump_match | pump_spread | pump_seed_match | CPU |
|---|---|---|---|---|---|
| tt | 0 | 0.42% | 3.25% | 9.33% | 183 s |
| ss | 0 | 1.01% | 3.13% | 10.89% | 200 s |
| ff | 0 | 0.28% | 3.34% | 9.83% | 385 s |
| ff_hot | 0 | 1.15% | 3.15% | 10.41% | 181 s |
| ss_passives | 0 | 1.72% | 2.99% | 12.27% | 191 s |
| ff_passives | 0 | 0.11% | 3.50% | 10.60% | 370 s |
| ss_cold | stopped | | | | 31 s |

Every figure at tt, ss and ff equals that of the CI run of commit 4d6d6e6 to its printed digits, and every figure at ff_hot, ss_passives and ff_passives equals that of the crossings run of commit 8a96a0d, except phase_flag at ff_passives, which is now met. Every comparison at every crossing that ran was judged right, the errors of ±99 to ±101 ps quiet and those of ±199 to ±201 ps flagged. At ss_cold the flag transient still finds no operating point at xbias.enb, as before the change. The spur bench at tt (`python3 -m benches.spur --corner tt`, same commit, schematic) gives a reference spur of -72.4 dBc, the worst of the nominal sample (-82.7 dBc) and eight seeds, against -72.3 dBc in the CI run of commit 4d6d6e6, in 679 CPU-s. The spur bench at ss and ff and the loop and model benches were not rerun on this commit.

## Operating point at -40 °C

At ff and at ff_passives the flag transient on the merged units stopped with "Transient op failed" at node xbias.enb, and the runner ran it again on every unit, which passed. The second run doubles the pump bench's CPU time at ff (385 s, against 3.0 CPU-minutes in the CI run of commit 4d6d6e6, which had no room for a second flag run). The node named is in the bias cell, the one at which the flag transient stops at slow and cold, but the change to the detector is what tipped the merged run at ff. The detector's fit deck also found no operating point at ff_passives on this circuit (node ref), where the unchanged circuit passed after the runner's fallbacks. The operating point at -40 °C is close to failing, and any bench that starts crebs_pfd from its operating point there can meet it. The fit deck passed at ff on this circuit. The loop and model benches at ff, which fit the detector, were not rerun.

## Taken out

Run A of the loop bench was run on a merge of commit fc48379 with the tree of commit e8ea428 (`python3 -m benches.loop --corner tt` and `--corner ff`, schematic with the ring and divider fitted, one core each). Both stopped at the start of run A with "Timestep too small" at node ref, about 30 ps into the closing run, first on the merged units and then on every unit, after 217 and 285 CPU-s. The model bench at ff on the same tree ran through (lock_new_us 1.226, bw_seed_min_mhz 8.08, step_settle_ns 184, as without the change). The loop rows at tt and ff are met with the plain RC timer, so the detector went back to that design and the phase_flag row at slow passives on fast transistors stays missed at 4 errors, its best figure in CI's design. A fourth attempt would first find why the clamp's switch across rtime leaves node ref without a solution in the closed loop's start. It was not made.


## With slvt outside the detector's reset path

The detector of commit dd8059a has slvt devices in its NAND gates, output drivers, the timer's start flop and the timer's load, so that its operating point converges at slow and cold (note on the bias cell at the crossings). The pump bench at slow passives on fast transistors on that commit (schematic, 175 CPU-s) gives phase_flag 6, the flag staying low at every comparison of +199 and -201 ps, where the plain RC timer with lvt devices gave 4. The threshold at this crossing already lay near 205 ps, and the slvt load and start flop move the timer a little further out. Which of the two moves it was not isolated by a run. The row stays listed, now at 6 errors. At ff_hot and ss_passives the same bench gives phase_flag 0.

## Gate-delay timer

The RC timer has since been replaced by a plain chain of slvt gates without the clamp, and yu and yd now carry keepers. Its thresholds at every corner and crossing, and the stops that the fit deck's start meets at -40 °C with it, are in the note Detector keepers and the lock flag's gate-delay timer.
