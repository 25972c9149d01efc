# Hold divider tap switches

## Design

The hold divider passes one of eight ladder taps, 0.371 to 0.629 of vdd, to the filter's C1 node (vc1). Every tap has an nmos_slvt switch gated by its select line. Taps 4 to 7 also have a pmos half gated by the inverted select, so they are transmission gates. Taps 0 to 3 keep their nmos alone, because it stays in strong inversion there.

Each pmos half is two devices in series. The ladder side (Nptap) is slvt, for the least series resistance. The filter side (Npass) is lvt. While the tap is off, an nmos clamp (Nclamp) holds the midpoint near vss. You need the clamp because the released ladder rests at vdd. A single pmos from the tap to vc1 would then sit with its gate and source both at vdd and leak into the filter, 27 nA a fin for slvt at ss and 125 °C (4.9 nA for lvt). With the midpoint clamped, the device on vc1 keeps its gate 0.165 V or more above its source. The ladder side's leakage goes to vss, and the midpoint stays within 16 mV of vss at ff, 0.665 V and 125 °C (48 mV with the ladder side's threshold 45 mV low).

Each pmos half has its own select inverter (Nselb). The ladder enable's delay chain has two more minimum inverters, so the ladder still turns off two stages after the slowest tap gate on release.

| Tap | nmos fins | pmos fins, ladder side (slvt) | pmos fins, filter side (lvt) |
|---|---|---|---|
| 0 to 3 | 60, 64, 68, 74 | none | none |
| 4 | 82 | 64 | 92 |
| 5 | 94 | 88 | 120 |
| 6 | 110 | 114 | 146 |
| 7 | 136 | 130 | 160 |

## Drive at slow and cold

The table gives each switch's drive at ss, 0.665 V and -40 °C, where the gates see the least overdrive. The thresholds were extrapolated from the peak transconductance of a one-fin device at 5 mV of drain bias in a scratch deck, with the threshold raised by 45 mV (3 sigma of the specification's 15 mV). They are 0.239 V for nmos_slvt, 0.237 V for pmos_slvt and 0.298 V for pmos_lvt (0.194, 0.192 and 0.253 V without mismatch). Strong inversion is taken as 100 mV or more of overdrive.

| Tap | Level | nmos overdrive | slvt pmos overdrive | lvt pmos overdrive | Switch |
|---|---|---|---|---|---|
| 0 | 0.247 V | 179 mV | | | nmos alone |
| 1 | 0.271 V | 155 mV | | | nmos alone |
| 2 | 0.296 V | 130 mV | | | nmos alone |
| 3 | 0.320 V | 106 mV | | | nmos alone |
| 4 | 0.345 V | 81 mV | 108 mV | 47 mV | transmission gate |
| 5 | 0.369 V | 57 mV | 132 mV | 71 mV | transmission gate |
| 6 | 0.394 V | 32 mV | 157 mV | 96 mV | transmission gate |
| 7 | 0.418 V | 8 mV | 181 mV | 120 mV | transmission gate |

The resistance of each whole switch was measured in a DC deck that forces its tap and vc1 2 mV apart with hold high (schematic, commit 36f0105 against its parent cab839b). The 3 sigma columns move the threshold of every device of the switch by 45 mV in the slow direction (delvtrand = -0.045).

| Tap | Before, ss and -40 °C | Before, with 3 sigma | Now, ss and -40 °C | Now, with 3 sigma | Now, ss and 125 °C, with 3 sigma |
|---|---|---|---|---|---|
| 0 | 117 Ω | 136 Ω | 117 Ω | 136 Ω | 172 Ω |
| 1 | 120 Ω | 143 Ω | 120 Ω | 143 Ω | 176 Ω |
| 2 | 125 Ω | 156 Ω | 125 Ω | 156 Ω | 184 Ω |
| 3 | 130 Ω | 173 Ω | 130 Ω | 173 Ω | 192 Ω |
| 4 | 135 Ω | 198 Ω | 109 Ω | 164 Ω | 159 Ω |
| 5 | 144 Ω | 241 Ω | 102 Ω | 165 Ω | 148 Ω |
| 6 | 159 Ω | 326 Ω | 96 Ω | 164 Ω | 139 Ω |
| 7 | 183 Ω | 493 Ω | 94 Ω | 165 Ω | 132 Ω |

Before the change, tap 7 with 3 sigma was 2.7 times its resistance without mismatch. The lower taps are worst at 125 °C, not at -40 °C (172 to 192 Ω with 3 sigma at ss), so slow and cold asks nothing more of them.

## Settling, release and leakage

A scratch deck of the hold divider and the loop filter alone, from an empty filter to tap 7 with hold rising at 1 ns, reproduces the search bench's hold_settle of the old circuit within 0.1 ns. Every figure below comes from that deck or from its released variant (schematic, commit 36f0105 against cab839b).

| Case | Before | Now |
|---|---|---|
| Settling to 1 mV at tt | 22.6 ns | 19.4 ns |
| at ss | 34.9 ns | 30.0 ns |
| at ff | 13.5 ns | 11.8 ns |
| at ss, 0.665 V, -40 °C | 36.2 ns | 29.6 ns |
| at ss, 0.665 V, -40 °C, tap 7's devices 45 mV slow | 49.2 ns | 36.3 ns |
| at ss, tap 7's devices 45 mV slow | 41.7 ns | 33.6 ns |
| Step on vc1 at release from tap 7, ss | -0.060 mV | +0.076 mV |
| the same at ss, 0.665 V, -40 °C, and at ff, 0.665 V, 125 °C | | +0.046 and +0.151 mV |
| Drift of vc1 over 1 µs after that release, ss | -0.022 mV | -0.132 mV |

Released, the divider's leakage into vc1 is unchanged at the bottom of the tuning window and grows at its top, where the clamped pmos halves now draw a little from vc1. The leakage is now about as large at the top as the nmos switches' leakage already was at the bottom.

| vc1 | ss, before | ss, now | ff, 0.665 V, 125 °C, before | ff, 0.665 V, 125 °C, now |
|---|---|---|---|---|
| 0.20 V | +26.3 nA | +26.3 nA | +60.5 nA | +60.3 nA |
| 0.35 V | +0.1 nA | -0.2 nA | +0.3 nA | -0.1 nA |
| 0.47 V | -0.8 nA | -10.4 nA | -1.4 nA | -17.2 nA |
| 0.50 V | -1.0 nA | -24.4 nA | -1.7 nA | -40.3 nA |

The released divider draws 12.7 µA from vdd at ss (1.04 µA before), 21.8 µA at ff, 0.665 V and 125 °C (2.0 µA), and 0.75 µA at tt (0.06 µA). Nearly all of it is the ladder-side pmos leakage into the clamps.

## Bench runs

Each run below is one bench run of the schematic, in its own folder under build/run/, on a tree with the devices of commit 36f0105. The runs on commits 699073c and 7ed0a1f have the same netlist, because those commits changed only comments and merged the new mismatch draw, which moves no nominal run. The search bench runs the first band probe from an empty filter at code 8, which gives hold_settle, so the two divide ratios give the same figure at a corner. CPU is the bench's own ngspice time, and the load is the machine's load average at the start and end of the run.

| Bench, point | Commit | Wrong decisions | Window counts | hold_settle, before | hold_settle, now | CPU, load |
|---|---|---|---|---|---|---|
| search, tt, N = 20 | 7ed0a1f | 0 | 81.004, 80.993 | 22.7 ns | 19.49 ns | 16.6 min, 10.1 to 8.5 |
| search, tt, N = 12 | 7ed0a1f | 0 | 48.349, 48.322 | 22.7 ns | 19.49 ns | 8.9 min, 9.9 to 8.0 |
| search, ss, N = 20 | 699073c | 0 | 80.780, 80.641 | 35.0 ns | 30.03 ns | 8.3 min, 5.3 to 10.1 |
| search, ss, N = 12 | 699073c | 0 | 49.304, 49.397 | 35.0 ns | 30.03 ns | 8.1 min, 5.3 to 9.9 |
| search, ff, N = 20 | 7ed0a1f | 0 | 82.688, 82.710 | 13.6 ns | 11.85 ns | 8.3 min, 8.5 to 3.9 |
| search, ff, N = 12 | 7ed0a1f | 0 | 50.541, 50.401 | 13.6 ns | 11.85 ns | 8.6 min, 8.0 |
| search, slow and cold, N = 20 | 36f0105 | 0 | 80.609, 80.728 | 36.3 ns | 29.70 ns | 9.0 min, 7.1 to 5.3 |
| search, slow and cold, N = 12 | 36f0105 | 0 | 49.755, 49.833 | 36.3 ns | 29.70 ns | 8.4 min, 7.1 to 5.3 |
| search, fast and hot, N = 20 | 7ed0a1f | 0 | 82.792, 82.753 | 15.1 ns in the deck | 13.00 ns | 8.5 min, 5.2 to 6.2 |
| search, fast and hot, N = 12 | 7ed0a1f | 0 | 47.668, 47.691 | 15.1 ns in the deck | 13.00 ns | 7.5 min, 6.2 to 7.6 |
| search, fast passives on slow transistors, N = 20 | 7ed0a1f | 0 | 80.492, 80.348 | 19.8 ns in the deck | 16.33 ns | 7.5 min, 7.6 to 4.0 |
| search, fast passives on slow transistors, N = 12 | 7ed0a1f | 0 | 49.197, 49.135 | 19.8 ns in the deck | 16.33 ns | 7.9 min, 7.5 to 6.5 |
| search, slow passives on fast transistors, N = 20 | 7ed0a1f | 0 | 82.737, 82.477 | 25.8 ns in the deck | 23.29 ns | 8.0 min, 6.5 to 6.1 |
| search, slow passives on fast transistors, N = 12 | 7ed0a1f | 0 | 50.330, 50.238 | 25.8 ns in the deck | 23.29 ns | 7.1 min, 6.1 to 3.4 |

The figures before come from the CI run of commit 47ba1ea (tt, ss and ff) and from an earlier run of the search bench at slow and cold on nominal devices, recorded in the design review (R34). The search bench had not run at the other three crossings, so their figures before come from the scratch deck of the previous section on the old circuit, which gives 12.94, 16.28 and 23.21 ns on the new one against the bench's 13.00, 16.33 and 23.29 ns. Each crossing ran with the environment of the Makefile's crossing rule. At tt and N = 20 the two counts straddled 81 again, so the bench ran its windows a second time with loads 80 and 82, as the note on search bench loads describes, and both runs decided right.

The bench's own first probe was also run once at slow and cold with the three devices of tap 7's gate given delvtrand = -0.045 in the run folder's netlist (build/run/search_probe3s, commit 7ed0a1f, 50 CPU-s). It gave hold_settle 36.33 ns against 40 ns.

The hold part of the divider bench (`python3 -m benches.divider --part hold`) ran on commit 7ed0a1f at tt, ss, ff and the four crossings. It gave count_hold 0 and hold_count 0 at every point, in 90, 48 and 91 CPU-s at tt, ss and ff, and 89, 46, 46 and 87 CPU-s at slow and cold, fast and hot, fast passives on slow transistors and slow passives on fast transistors (load 3.9 to 8.0). Its deck holds the prescaler, the counter and the window flop but not crebs_hold, so these runs confirm only that the rows still pass.

The model bench ran once at tt on commit 7ed0a1f (345 CPU-s, load 3.9 to 7.0), so its hold divider fit was made on the new circuit. The fit gave taps of 0.2600 to 0.4400 V and settling time constants of 3.86 ns towards a lower tap and 3.08 ns towards a higher tap, against 3.85 and 3.84 ns in the committed fit of tests/cases. The step to a lower tap ends at tap 0, whose switch did not change. The model's figures at tt then came to lock_new 1.230 µs, lock_fallback 3.522 µs, bandwidth 7.63 to 8.76 MHz, phase margin 61.6°, step_settle 236 ns and jitter 1.375 ps.

The loop bench (`python3 -m benches.loop`, run A and run B) carries crebs_hold released, so its operating points now solve through the new devices and its filter sees their leakage. It ran at tt and ss on commit 7ed0a1f and at ff on commit d521090, which has the same netlist. The figures of the CI run of 47ba1ea are in parentheses.

| Row | tt | ss | ff |
|---|---|---|---|
| lock_transistors (run A) | 176 ns (180) | 164 ns (168) | 164 ns (168) |
| model_agreement | 2.72% (2.9) | 2.97% (3.2) | 3.58% (3.8) |
| power (run B) | 2.362 mW (2.36) | 1.548 mW (1.54) | 3.761 mW (3.76) |
| count_errors, charge_errors | 0, 0 | 0, 0 | 0, 0 |
| charge_deviation | 14.66% (14.8) | 10.11% (9.9) | 5.75% (7.1) |
| gain_error | 1.77% (1.6) | 2.47% (2.4) | 3.27% (2.7) |
| CPU, load | 566 s, 3.7 to 6.0 | 525 s, 3.3 to 4.6 | 648 s, 5.2 to 5.7 |

## Not run

The search bench has no mismatch seeds, so every search figure above is on nominal devices, and the only run with 3 sigma is the first probe with tap 7's gate moved by hand. The lower taps were not run with 3 sigma in any bench. The 3 sigma shifts of this note move every device of a switch the same way, which is harsher than independent draws. No bench with mismatch seeds holds crebs_hold.

At the two crossings with passives of the other process, the ladder's tap 7 sits 2.1 mV high (fast passives on slow transistors) and 1.1 mV low (slow passives on fast transistors) of its ratio, in the scratch deck on both circuits alike. The foot resistor is short by the enable switch's on-resistance at tt, and that switch does not scale with the resistors. These errors were not changed here.
