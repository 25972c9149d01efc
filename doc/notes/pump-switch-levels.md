# Pump switch levels

## Design

The pump's DAC switches the gates of its unit devices, so every bit has a switch that passes a bias level onto its gate line. On the up side the bias is ib_pump from the bias cell, passed through the enable switch to vbpe and from there to gp0 to gp5. On the down side it is vbn from the replica amplifier, passed to vbne and from there to gn0 to gn5. These switches carry no DC current, so the level on a gate line is only as firm as the switch's conductance against the leakage of the devices around it.

At ss and -40 °C with the supply at 0.665 V, ib_pump sits at 0.254 V and vbn at 0.40 to 0.42 V. A single lvt switch then has 0.24 to 0.27 V of drive against a threshold of about 0.30 V, and is in weak inversion. Every switch that passes ib_pump or vbn is therefore a transmission gate. The lvt device of the first cut is kept as one half, and a one-fin slvt device of the other type, driven by the complementary control, is placed beside it. At these levels the slvt half is the one in strong inversion, and the lvt half takes over for levels near its own rail at other corners. The comment beside each device in crebs_cp says which half it is.

| Switches | Passes | lvt half | slvt half (strong at ss and -40 °C) |
|---|---|---|---|
| Npass, Npassn | ib_pump to vbpe | Npass, pmos, gate enb | Npassn, nmos, gate en |
| Ngpp0 to Ngpp5, Ngppn0 to Ngppn5 | vbpe to gp0 to gp5 | Ngppk, pmos, gate cbk | Ngppnk, nmos, gate ck |
| Nnpass, Nnpassp | vbn to vbne | Nnpass, nmos, gate en | Nnpassp, pmos, gate enb |
| Ngnp0 to Ngnp5, Ngnpp0 to Ngnpp5 | vbne to gn0 to gn5 | Ngnpk, nmos, gate ck | Ngnppk, pmos, gate cbk |

The pull-ups and pull-downs that park a disabled line (Npoff, Nnoff, Ngpo0 to Ngpo5, Ngno0 to Ngno5) pass vdd or vss with full drive and stay single devices. The steering switches carry the DAC current and are sized for their drop (note on the pump replica loop), so they pass no bias level. When a bit is off, its slvt half sees a reverse gate drive of about 0.25 V, so the added halves add no leakage of note.

## Levels and drive at slow and cold

These figures come from a scratch `.op` deck of the schematic on commit 6d2d733. It holds the bias cell, crebs_cp and the loop filter with the pump bench's header at slow and cold (ss, 0.665 V, -40 °C, rscale = cscale = 1.2), code 63 so that every bit is on, and vtune held at 0.2, 0.35 and 0.5 V. Every switch device is given delvtrand = -45 mV, which raises its threshold magnitude by 3σ in this model. The deck prints each device's threshold and output conductance from BSIM-CMG and the node levels on both sides of it.

| Switch | Level passed | Strong half's drive above its threshold | Other half | On-resistance | Level error | Single lvt device before | Its level error |
|---|---|---|---|---|---|---|---|
| Npass, Npassn | 0.254 V | 0.126 V | -0.081 V | 9.5 kΩ | 0.6 µV | 964 kΩ | 28 µV |
| Ngppk, Ngppnk | 0.254 V | 0.126 V | -0.081 V | 9.5 kΩ | 0.1 µV | 964 kΩ | 6 to 9 µV |
| Nnpass, Nnpassp | 0.397 to 0.422 V | 0.123 to 0.148 V | -0.078 to -0.103 V | 14.4 to 16.0 kΩ | 2.8 µV | 396 to 1344 kΩ | 48 to 173 µV |
| Ngnpk, Ngnppk | 0.397 to 0.422 V | 0.123 to 0.148 V | -0.078 to -0.103 V | 14.4 to 16.0 kΩ | 0.3 µV | 395 to 1333 kΩ | 5 to 20 µV |

Every figure of the table carries the 3σ shift. The level error is the difference between the two sides of the switch, and the figures before come from the same deck with the crebs_cp of commit cab839b.

Without the mismatch shift the strong halves have 0.168 to 0.193 V of drive above their thresholds and the gates 7.7 to 11.4 kΩ. The thresholds at these biases, nominal, are 0.301 V (nmos_lvt), 0.289 V (pmos_lvt), 0.241 V (nmos_slvt) and 0.230 V (pmos_slvt). The single lvt switches of the first cut had 0.033 to 0.058 V less drive than threshold even without mismatch, which is the weak level traced on vbne in the note on the bias cell at the crossings.

A sweep of the passed level from 0.05 to 0.60 V with one-fin devices at ss and -40 °C, each half shifted by 3σ, keeps each kind of gate below 18 kΩ at every level. The highest is at 0.40 to 0.43 V on the up side's gate and at 0.35 to 0.38 V on the down side's, where both halves share the conduction.

At 125 °C the leakage of the parked lvt devices flows through the enable gates. In the pump bench's trim DC deck at ss, at fast transistors hot and with fast passives on slow transistors, the up side's gate lines sit 0.32 to 0.33 mV above ib_pump and the down side's 0.14 to 0.22 mV below vbn (nominal, schematic, commit d36d6af). That moves a DAC's current by about 0.15%. The single switches left the up side's lines 1.4 mV high there, which cut the up current by 0.5 to 0.6%.

## Replica amplifier outputs

With the gate lines at their bias levels, pump_match with fast passives on slow transistors rose from 1.72% to 2.18% (up above down at vtune = 0.2 V). The weak switches had cut the up current by that 0.5 to 0.6%, which hid part of a systematic offset in the replica amplifier. That amplifier held x 3.3 to 4.7 mV above vtune at the hot corners and up to 5.3 mV at slow and cold, because its output copies were twice as long as their diodes (84 nm against 42 nm), so no mirror was one to one. The outputs now have the diodes' 42 nm (commit 39853f9), and the offset falls to 0.1 to 0.8 mV at tt and slow and cold, and to 2.8 mV at 0.2 V with fast passives on slow transistors. Diodes lengthened to 84 nm instead gave 1.85% there, so the outputs were shortened.

The nominal trim DC deck of the pump bench gave these worst up/down mismatches over 0.2, 0.35 and 0.5 V (schematic, scratch copies of the bench's folder with crebs_cp swapped in):

| Circuit | tt | ss | ff | ss_cold | ff_hot | ss_passives | ff_passives |
|---|---|---|---|---|---|---|---|
| commit cab839b, single lvt switches | 0.42% | 1.01% | 0.28% | 1.14% | 1.15% | 1.72% | 0.11% |
| commit d36d6af, transmission gates | 0.43% | 1.37% | 0.28% | 1.13% | 1.39% | 2.18% | 0.11% |
| commit 39853f9, outputs at 42 nm | 0.29% | 0.95% | 0.22% | 0.20% | 0.90% | 1.58% | 0.08% |

The first row equals the pump_match of the CI run of commit 47ba1ea at tt, ss and ff and of its crossings run with fast passives on slow transistors.

## Bench results

Every figure below is from the schematic on commit 6d2d733, which holds both changes and the mismatch draws of each FinFET from the seed and its instance path. The runs were made with `python3 -m benches.BENCH --corner C --folder DIR`, or with the environment of the Makefile's crossing rule, between 07:51 and 08:19 UTC on 2026-12-23, two at a time with one thread each, at a load average of 5.9 to 10.1 on the 8-core machine.

| Corner | phase_flag | pump_match | pump_spread | pump_seed_match | Reset | CPU-s |
|---|---|---|---|---|---|---|
| tt | 0 | 0.288% | 4.107% | 10.80% | 61.8 ps | 200 |
| ss | 0 | 0.947% | 3.528% | 12.04% | 84.9 ps | 190 |
| ff | 0 | 0.223% | 4.180% | 10.73% | 46.9 ps | 249 |
| ss_cold | stopped at the flag transient (below) | 0.201% | 4.480% | 10.98% | not run | 55 in a scratch copy without the flag transient, after 53 s of wall time to the stop |
| ff_hot | 0 | 0.900% | 3.539% | 12.16% | 61.0 ps | 184 |
| ss_passives | 0 | 1.577% | 3.502% | 12.71% | 85.0 ps | 206 |
| ff_passives | 6, the listed miss | 0.075% | 4.271% | 10.48% | 47.0 ps | 200 |

The limits are 0 wrong reads, 2%, 5% and 20%. At ff_passives the flag stays low at every comparison of +199 and -201 ps, the same six reads as in every run since commit dd8059a (note on the bias cell at the crossings), so that row stays listed. Every other pump row is met. The trim DC runs ran through at every corner and crossing and for every seed.

| Bench | Row | Limit | tt | ss | ff | CPU-s (tt, ss, ff) |
|---|---|---|---|---|---|---|
| dac | dac_bits | ≤ 30% | 2.99% | 14.26% | 2.20% | 18, 15, 43 |
| spur | reference_spur | ≤ -35 dBc | not run | -76.04 dBc | not run | 485 at ss |

The spur bench's worst figure came from seed 5 at N = 20, and every seed ran through.

The same bench without its flag transient, in a scratch tree of commit 6d2d733 with the crebs_cp of commit cab839b, stopped at ff at seed 8's trim DC run, which found no operating point after gmin and source stepping, once seeds 1 to 7 had run. With the transmission gates alone (the crebs_cp of commit d36d6af) the same run went through every seed, with seed 8 at 58.47 µA and 10.02% up/down (58 CPU-s). On these draws the single switches therefore stop the bench at ff, as they stopped seed 5 at slow and cold and seed 3 with slow passives on fast transistors on the old draws.

pump_spread lies at 3.5 to 4.5%, against 2.6 to 2.7% at tt, ss and ff in the CI run of commit 47ba1ea, because the new draws are another sample of the same mismatch. The same scratch tree with the circuit of commit cab839b gives 4.480% at slow and cold, 4.107% at tt and 3.447% with fast passives on slow transistors, so the spread does not come with these changes. On the same draws that circuit gave seed 1 an up/down mismatch of 19.34% at slow and cold, and the transmission gates alone 19.35%. The one-to-one outputs bring that seed to 7.62%.

## Phase flag transient at slow and cold

The pump bench at slow and cold runs its DC rows (33.58 µA at 0.35 V, DAC step from 1.03 µA at code 1 to 63.40 µA at code 63) and then stops at the phase flag transient, whose operating point is not found on the merged units or on every unit ("Transient op failed, timestep too small", node xbias.enb). Scratch copies of that deck give these results:

| Flag deck at slow and cold | Commit | Operating point |
|---|---|---|
| as the bench ran it | 6d2d733 | not found |
| crebs_cp of commit cab839b, without the transmission gates | 6d2d733 | not found |
| an `op` analysis alone, without the initial conditions | d36d6af | not found |
| with `rshunt=1e10` | 6d2d733 | found, and the transient runs to its end |

The stop therefore lies in the transient's start, as found before for the detector at -40 °C (note on the bias cell at the crossings), and not in the pump's switches. The pump's seeded rows at this crossing were judged with a scratch copy of the bench that leaves out only the flag transient. That copy is not part of the tree.

## Loop and model benches

The transmission gates tie the gate lines to ib_pump and vbn through about 10 kΩ, and the shorter outputs lower the replica amplifier's gain, so the loop and model benches were run at tt, ss and ff on commits dc55fb7 and 373b1d9, whose circuits are those of commit 6d2d733 (schematic, `python3 -m benches.BENCH --corner C --folder DIR`, two at a time, 08:29 to 09:04 UTC, at a load average of 3.1 to 9.1). Every row they print is met. The figures in parentheses are those of the CI run of commit 47ba1ea.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| lock_transistors | ≤ 300 ns | 176 (180) | 160 (168) | 160 (168) |
| charge_deviation | ≤ 30% | 12.40 (14.8) | 8.32 (9.9) | 1.72 (7.1) |
| gain_error | ≤ 10% | 0.78 (1.6) | 2.25 (2.4) | 1.68 (2.7) |
| model_agreement | ≤ 20% | 2.75 (2.9) | 2.69 (3.2) | 3.43 (3.8) |
| count_errors, charge_errors | 0 | 0, 0 | 0, 0 | 0, 0 |
| power | ≤ 12 mW | 2.36 (2.36) | | |
| step_settle_gain | ≤ 300 ns | 236 (236) | 276 (280) | 184 (184) |
| lock_new | ≤ 1.5 µs | 1.226 (1.226) | 1.254 (1.254) | 1.226 (1.226) |
| bandwidth_seeds_low | ≥ 5.6 MHz | 7.10 (7.60) | 6.53 (6.79) | 7.71 (8.28) |
| bandwidth_seeds_high | ≤ 10.4 MHz | 9.19 (9.35) | 8.24 (8.41) | 8.93 (9.01) |
| phase_margin_seeds | ≥ 55° | 61.20 (61.0) | 60.60 (60.3) | 59.95 (60.2) |
| drift_margin | ≥ 0 mV | 56.5 (57) | 67.4 (67) | 38.6 (39) |
| jitter | ≤ 5 ps | 1.31 (1.39) | 1.59 (1.71) | 1.07 (1.13) |

The loop bench took 606, 586 and 629 CPU-s and the model bench 362, 341 and 426 CPU-s at tt, ss and ff. At ff both benches' block fits failed on the merged units and ran through on every unit, as the runner provides. The ring fit, which holds no pump, did the same, so this does not come with the pump. In the model bench at ss the ring's drift start run did the same.

## Not run

The search benches were not run. The committed block fits in tests/cases were not written again. The spur bench ran at ss alone, and the dac bench was not run at the crossings.
