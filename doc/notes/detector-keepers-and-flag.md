# Detector keepers and the lock flag's gate-delay timer

## Keepers on the flop outputs

Each of the detector's two input flops leaves a node floating while its input holds a level. yu floats high while ref is low, and xu floats low while ref is high after the reset, which leaves yu driven only through a device whose gate is floating. The divider flop does the same with fb, and fdiv stays high for 2.7 to 3.2 ns of every reference period and for up to 4 ns at N = 20 and 5 GHz, so these floats are far longer than a ring period. yu and yd now carry the same weak keeper as the timer's start node ys: a one-fin lvt pmos of 42 nm from vdd to the node, gated by the first output driver (ub1 or db1), which is the node's own inverse. The flop's two-high pull-down overdrives it at each comparison.

The hold was checked in a scratch transient of the detector alone at ff and 125 °C (schematic, the devices of commit 860d3f0), which is not kept in the repository. ref and fb rise together, stay high for 4.5 ns and then stay low for 4.5 ns. The leakiest device of each float (Nue, Nub, Nde, Ndb) carries a 45 mV threshold shift (3σ), in the direction that raises its leakage in this kit (delvtrand = +0.045 V). The lowest level of yu (yd was the same within 5 mV) and the highest level of up over the two floats were:

| Supply | Keepers | Devices | yu, ref high after reset | yu, ref low | up during the floats |
|---|---|---|---|---|---|
| 0.735 V | yes | 3σ | 0.638 V | 0.734 V | 5 mV |
| 0.735 V | no | 3σ | 0.363 V | 0.314 V | 0.638 V |
| 0.665 V | yes | 3σ | 0.569 V | 0.664 V | 5 mV |
| 0.665 V | no | 3σ | 0.254 V | 0.563 V | 0.610 V |

Without the keepers the floats start a false up and dn pulse. With them both nodes hold and the following comparison runs as usual. xu itself still rises to 0.34 V at 0.735 V, because the keeper holds yu and not xu. Nominal devices hold without keepers (yu at 0.709 V after the 4.5 ns float at 0.735 V).

## Flag timer

The lock flag's threshold was a resistor (72 kΩ times rscale) into the gate capacitance of a 10-fin inverter, which cancels only where passives and transistors move together. The timer is now a chain of gates from runb to tick: nine slvt inverters of 84 nm, one slvt inverter of 42 nm and the minimum lvt inverter that drives tick. No passive enters it, so the crossings that move only the passives (ss_passives, ff_passives) give the threshold of their process corner. The threshold is the chain's delay less that of the reset path, which ends err, so it follows the transistors. Of the kit's devices, the slvt inverter moves least from ff to ss. Over a six-stage chain in a scratch transient (schematic) it ran at 0.77 to 1.35 of its delay at tt with 21 nm devices and 0.76 to 1.37 with 84 nm ones, against 0.75 to 1.37 for 21 nm lvt and 0.68 to 1.48 for 42 nm sram devices. The chain uses 84 nm stages, about 13 ps each at tt, because 21 nm stages would need more than three times as many devices for the same delay. No device or length tried moves by less than a factor of 1.7 from ff to ss, so the threshold is set for equal margins to the bench's quiet errors (±100 ps) and its flagged errors (±200 ps) at ff and ss, which puts it near 142 ps at tt. The 42 nm stage trims tt to that value.

The start flop, the sampling flop and the flag's output flop are unchanged. A chain of gates passes the shortest comparison as the RC delay did, because the start is held in its own flop until the tick clears it.

## Threshold at each corner and crossing

The pump bench now sweeps the error from 100 to 200 ps in 5 ps steps, both signs, in one transient of the detector fit deck (the detector loaded by the steering switch gates), and prints the threshold of a late divider (pump.flag_threshold_late_ps), that of an early one (pump.flag_threshold_early_ps), and the one of the two farthest from 150 ps (pump.flag_threshold_ps). Each threshold is the middle of the last quiet and the first flagged error, so it is known to ±2.5 ps. The sweep runs the deck and reads its comparisons through the detector fit's own code, so that the two start the deck alike. The fit's own sweep now runs from 100 to 200 ps, since the threshold at ss lies above its former last error of 190 ps.

Each run below is `python3 -m benches.pump` (schematic, seeded rows on the draws from the seed and the instance path), at a corner with `--corner` and at a crossing with the environment of the Makefile's crossing rule, one bench at a time beside one other. Runs on commit 7095fc6 are on the tree as committed. Runs marked held are on a scratch copy of commit 269656c in which the flag deck and the detector fit deck start from a supply ramp with clr held (below), and which measures from the release of clr at 1 ns. Commit 269656c differs from 7095fc6 only in running the threshold sweep again at a 3 ps step cap when it stops on a time step too small, which none of the runs on 7095fc6 met.

| Run | phase_flag | Threshold, late and early | pump_match | pump_spread | pump_seed_match | CPU | Load average |
|---|---|---|---|---|---|---|---|
| tt | 0 | 141.7 and 143.3 ps | 0.42% | 4.11% | 10.99% | 254 s | 5.4 to 9.7 |
| ss | 0 | 191.6 and 193.4 ps | 1.01% | 3.49% | 12.42% | 241 s | 5.4 to 9.8 |
| ff | 0, from the printed reads | stopped | 0.28% | | | 8.5 min of wall time | 9.3 to 9.5 |
| ff, held | 0, from the printed reads | 106.8 and 108.2 ps | 0.28% | stopped at seed 8 | 10.82% over seeds 1 to 7 | 334 s | 3.8 to 7.4 |
| ff_hot | 0 | 151.6 and 153.5 ps | 1.15% | 3.50% | 12.53% | 259 s | 7.8 to 8.7 |
| ss_passives | 0 | 191.6 and 193.4 ps | 1.72% | 3.45% | 13.10% | 283 s | 7.8 to 8.8 |
| ss_cold | stopped | | | | | 41 s | 6.2 to 6.5 |
| ss_cold, held | 0 | 141.7 and 148.3 ps | 1.14% | 4.48% | 19.34% (seed 1) | 224 s | 3.8 to 7.5 |
| ff_passives | stopped | | | | | 39 s | 6.2 to 6.7 |
| ff_passives, held | 0, from the printed reads | 106.8 and 108.2 ps | 0.10% | stopped at seed 1 | | 328 s | 6.2 to 6.5 |

The sweep alone on commit 24a4bf2, which shares the fit's code, gave the same thresholds at tt (141.7 and 143.3 ps, 54 CPU-s). A held run at tt (scratch, commit 269656c, 226 s) gave every figure of the run on commit 7095fc6 except the mean reset width, 62.88 against 62.60 ps, so the held start leaves the reads unchanged where both start.

The threshold lies between 106.8 and 193.4 ps over every corner and crossing, so the bench's errors of ±99 to ±101 ps stay quiet and those of ±199 to ±201 ps are flagged by at least 6 ps. The crossings that move only the passives give the thresholds of their process corners to the digit, as a timer without passives must. The spread is the transistors' own, from ff at 0.735 V and -40 °C to ss at 0.665 V and 125 °C, and a threshold at exactly 150 ps would need a timer locked to the reference, which the detector does not have.

At ff and at slow passives on fast transistors the seeded trim DC run stopped (seed 8 and seed 1, "Transient op failed"), after the flag transient and the threshold sweep had run. That deck holds only the bias cell and the pump, so no detector device enters it, and under the draws from the instance path the detector cannot move the pump's draws. The stops are not traced here. The bench stops before it prints its figures, so phase_flag and pump_match in these rows, and at ff on commit 7095fc6, are counted by the bench's own rules from its printed reads and steady currents.

## Stops at -40 °C on the deck's start

At ff, at slow and cold and at slow passives on fast transistors, the runs on the tree as committed stopped at the start of a transient, where ngspice solves the operating point with the detector held in clear:

| Run | Deck | Result |
|---|---|---|
| ff | flag transient | merged units stopped (initial timepoint, node xbias.enb), every unit ran and every read was right |
| ff | threshold sweep (detector fit deck) | stopped on the merged units and on every unit (initial timepoint, node ref) |
| ss_cold, ff_passives | flag transient | stopped on the merged units and on every unit (initial timepoint, node xbias.enb) |

The flag transient at slow and cold stopped in the same way before this change (section Crossings, the pump at slow and cold). Whether the operating point at -40 °C is found turns on devices that take no part in it. In 2 ns starts of the fit deck at ff (scratch, schematic), the present detector without its keepers stopped, and so did the RC timer with the keepers, while the RC timer alone and an untrimmed chain of 21 nm stages without keepers started. The failing starts share a set of nodes that sit between two off devices while clr is held: uc and dc in the input flops' pull-down stacks, sc in the start flop's stack, and the middle of the both-up NOR's pmos stack. Their level is set by leakage alone, which is smallest at -40 °C. In a 2 ns start of the flag deck at ff on every unit, which stopped as it was, a `.nodeset` of these four nodes let it start, and uc and dc without the other two did not. The fit deck at ff still stopped with the same nodeset, and with the same values as `.ic`. It started with the supply ramped from 0 V to vdd in 0.3 ns, with clr held high and `uic`, which is the start that the held runs above use in both decks. Each held run then ran its flag transient and its threshold sweep through.

The stop therefore comes from the deck's start through the detector's floating nodes, not from the detector, and a supply ramp with clr held mends it. On the tree as committed before the held start of the transient decks was merged (commit 24a4bf2 and earlier), the pump bench stops at ff, at slow and cold and at slow passives on fast transistors. The loop bench's run A at ff on commit 269656c stopped in the same way in its detector fit, at both step caps and on both netlists (initial timepoint, node ref, 196 CPU-s at a load average of 3.7 to 4.4), and the model bench, which fits the detector on the same deck, was not run at ff. Since commit b8ac9e1 every deck starts held (next section).

## With the held start of the transient decks

The held start of the note Held start of the transients (a supply ramp from 0 V over 2 ns with every reset and clear asserted, `uic`, and the bench's schedule from 3 ns) was applied to a scratch copy of commit 24a4bf2, with the threshold sweep taking the held start as the detector fit does. The pump bench on it, at the same corners and crossings as the held runs above (schematic), gave:

| Run | phase_flag | Threshold, late and early | Other rows | CPU | Load average |
|---|---|---|---|---|---|
| ff | 0, from the printed reads | 106.8 and 108.2 ps | seed 8's trim DC run stopped, as on the draws by instance path without this change (note Mismatch draws by instance path) | 348 s | 3.8 to 5.6 |
| ss_cold | 0 | 141.7 and 148.3 ps | pump_match 1.14%, pump_spread 4.48%, pump_seed_match 19.34% | 238 s | 3.8 to 6.0 |
| ff_passives | 0, from the printed reads | 106.8 and 108.2 ps | seed 1's trim DC run stopped | 298 s | 4.1 to 5.9 |

Each flag transient and each threshold sweep started and ran through, with the same reads and thresholds as the held runs above.

Run A of the loop bench at ff on the same scratch copy, whose loop decks carry the held state into the closing run, settled in 164.0 ns and agreed with the model within 3.29%, in 451 CPU-s at a load average of 4.5 to 5.4.

## On the merged tree

On commit b8ac9e1, which carries the held start of every deck and the pump's transmission gates, the pump bench ran through (schematic, seeded rows on the draws by instance path, two benches side by side):

| Run | phase_flag | Threshold, late and early | pump_match | pump_spread | pump_seed_match | CPU | Load average |
|---|---|---|---|---|---|---|---|
| tt | 0 | 141.7 and 143.3 ps | 0.29% | 4.11% | 10.80% | 230 s | 6.0 to 7.0 |
| ff | 0 | 106.8 and 108.2 ps | 0.22% | 4.18% | 10.73% | 285 s | 5.6 to 5.4 |
| ss_cold | 0 | 141.7 and 148.3 ps | 0.20% | 4.48% | 10.98% | 225 s | 6.0 to 7.0 |
| ff_passives | 0 | 106.8 and 108.2 ps | 0.075% | 4.27% | 10.48% | 285 s | 5.6 to 5.4 |

The thresholds equal those of the runs above. The pump rows moved with the pump's own change. ss, ff_hot and ss_passives, the spur bench and the loop bench were not run again on this commit.

## Closed loop and spur

Run A of the loop bench at tt (`python3 -m benches.loop --corner tt --runs a`, commit 7095fc6, schematic with the ring and divider fitted) started and ran through on the tree as committed. It settled in 180.0 ns after the 0.25 ns step and agreed with the model within 2.67%, against 180 ns and 2.9% in the CI run of commit 47ba1ea, in 435 CPU-s at a load average of 8.3 to 9.5. Its detector fit placed the flag between 139.2 and 149.2 ps late and between 140.8 and 150.8 ps early. The timer clamped between two taps of a gate-delay chain (commit fc48379) had stopped this run 30 ps into the closing run. The plain chain leaves no switch across a timer node, and run A's own start (`uic` with the supply at vdd) passes with it.

Run A at ff was run on the held scratch copy of commit 269656c, where only the detector fit deck starts from the supply ramp and the closing run starts as committed. It settled in 164.0 ns and agreed with the model within 3.44% (168 ns and 3.8% in the CI run of commit 47ba1ea), in 474 CPU-s at a load average of 6.2 to 7.8.

The spur bench at tt (`python3 -m benches.spur --corner tt`, commit 7095fc6, schematic, ring gain from the ring's fit) gave a reference spur of -72.4 dBc, the worst of the nominal sample (-83.2 dBc) and eight seeds at N = 12 and 20 (seed 3, N = 20), in 575 CPU-s at a load average of 5.1 to 8.8. The spur bench at ss and ff and the model bench were not run on this detector.
