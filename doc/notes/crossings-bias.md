# Bias cell at the crossings

Four rows of `make crossings` on commit 8a96a0d involve crebs_bias and the filter that it drives on the ring's fixed header. This note gives the cause found for each, the mend where one was made, and every design attempt. All runs are of the schematic. You can repeat a run at a crossing by hand with the environment of the Makefile's crossing rule, for example:

```
env SIGNOFF_CORNER=ss_passives SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=125 \
    SIGNOFF_RSCALE=0.8 SIGNOFF_CSCALE=0.8 python3 -m benches.ringnoise --folder build/x/ss_passives/ringnoise
```

| Row | Crossing | State | Best figure |
|---|---|---|---|
| crossing-ff_passives-vco | ff, 0.735 V, -40 °C, rscale = cscale = 1.2 | two bench mends tried and taken out; mended by the oscillator bench's repeat with en preset (doc/crossings.md, run of e8ea428) | every row met |
| crossing-ss_cold-pump | ss, 0.665 V, -40 °C, rscale = cscale = 1.2 | detector mended by slvt outside its reset path (commit dd8059a); seed 5's stop traced to vbne in crebs_cp; attempt 3, pmos halves on the down side's bias switches, taken out because the spur bench at ss stopped at seed 1 | every pump row met with attempt 3 (pump_match 1.13%, pump_seed_match 9.33%) |
| crossing-ss_passives-ringnoise | ss, 0.665 V, 125 °C, rscale = cscale = 0.8 | three design attempts, missed | best 12.09 ppb/√Hz against 12 |
| crossing-ss_passives-bias_start | same crossing | mended by a squared bypass edge (commits beb5be3 and 914d11f), 0.460% since the mend below; since the bypass opens on bias_run from the sequencer, 0.0527% (doc/notes/bias-run.md) | 0.0527% against 0.5% |
| bias-bypass-ss_cold | ss, 0.665 V, -40 °C, rscale = cscale = 1.2 | mended by a lower timer trip and more skew in the squaring inverter (commits 5a08734 and b924593) | slowest seed opens 150.9 ns after en here and 154.5 ns at ss |

## Forced bias run at slow passives on fast transistors

### What failed

Seed 2's run at code 0 with ib_ring forced to the diode's level (`diode_code0`, oscillator bench) found no operating point, with every node at NaN after gmin stepping, source stepping and the transient start. The same seed's settled run at code 0 had just converged, and its diode sat at 0.270985 V, 1.1 mV below ib_ring.

### Cause

No node of the deck floats. An AC impedance probe of every node of crebs_bias, crebs_vco and the deck, from the operating point of the same deck, found none above 200 kΩ at 1 Hz. The solve is marginal instead. The failed run converged when the deck was changed in any small way: without its node set on ib_ring, with `rshunt=1e11`, or with the diode also set to the forced level (each about 4.5 CPU-s). The first iteration of such runs warns of a singular matrix at the thermal node of a band capacitor of crebs_vco (a FinFET whose drain and source are tied), which was not traced further.

### Bench mends tried

The first mend set the diode to the forced level beside ib_ring as the solver's starting point (commit 169335c). Seed 2 then passed, and seed 3's forced run at the start level (`start_code0`, forced to 0.27827 V) failed in the same way, while that run converged with the old node set, with none, or with `rshunt=1e11`. A starting guess alone is therefore not a mend.

The second mend kept the old node set and gave the settled and forced runs `rshunt=1e11`, as the pump's DC deck and the noise deck have (commit 2ec5dc0). The vco bench then met every row at this crossing (629 CPU-s):

| Row | Figure |
|---|---|
| range_low, f_low_ghz | 2.365 GHz |
| range_high, f_high_ghz | 9.348 GHz |
| band_overlap, overlap_pct | 51.2% |
| cover_low_seeds, cover_low_mc_ghz | 2.545 GHz |
| cover_high_seeds, cover_high_mc_ghz | 8.901 GHz |
| bias_start_error, start_error_pct | 0.060% |
| bias_drift, drift_pct | 0.406% |

At the ff corner the same bench gave the README's figures within one unit of their last printed digit (cover_high_seeds 8.785 GHz), except bias_drift, which fell from 0.25% to 0.225% (543 CPU-s). The shunt's 10 pS on ib_ring is comparable with the header's gate leakage across the filter at -40 °C, so it moves the settled level that bias_drift reads, in the direction that helps. An `.if` on the force parameter around the option did not keep it from the settled runs. The shunt was therefore taken out of the deck, which is again that of commit 28d965f, and the row stays listed.

A mend that keeps the settled runs as they are would give only the forced runs the shunt, from a deck of their own. It was not made in the time available.

## Phase flag transient at slow and cold

### What failed

The phase flag transient of the pump bench found no operating point (every node at NaN, "trouble with node xbias.enb"). The pump's DC runs of the same bench converged. On commit 28d965f the bench (`--no-mismatch`, 30 CPU-s) gave 33.57 µA up and down at 0.35 V, +0.93% and -3.92% up, +0.85% and -3.95% down at the lock window's ends, and a DAC step from 1.03 µA at code 1 to 63.39 µA at code 63, before it stopped at the same transient.

### Cause

The bias cell is not involved. The node named in the message is only the first node of the netlist. These scratch decks, made from the bench's own folder, show where the fault lies:

| Deck at the crossing | Operating point |
|---|---|
| Bias cell alone, en high, ib_ring loaded with 15 pF | converged, x = 0.3265 V against ref = 0.3269 V |
| Flag deck with the detector replaced by static up and down levels | converged, ib_pump = 0.2539 V |
| Flag deck with the bias replaced by a 0.2539 V source on ib_pump | failed |
| crebs_pfd alone, clr asserted, any static ref and fb | failed at -40 °C with ss and with tt models, converged at 0, 27 and 125 °C |
| crebs_pfd alone with `rshunt=1e10` | converged (and the whole flag deck too) |
| crebs_pfd alone with `rshunt=1e11` | failed |
| crebs_pfd alone with 1 GΩ from any one or all of ua, uc, da, dc, sa, sc, xu, xd, xs to ground | failed |

The detector is built of lvt devices, including two-high stacks in its NAND and NOR gates and dynamic flops whose inner nodes sit between two off devices. At -40 °C these nodes leak so little that the solver finds no DC level, as the hold divider's decode did (see the note on the hold divider's operating point at -40 C, where `rshunt=1e10` also converged and `1e11` did not). The ff crossings at -40 °C passed this transient, so the margin is small and process dependent.

### Attempt 1: slvt devices throughout the detector

Every lvt device of crebs_pfd (17 nmos and 17 pmos) was made slvt. On a scratch copy of commit 6633011 the pump bench without its mismatch seeds (`python3 -m benches.pump --no-mismatch`, schematic) ran through at slow and cold, with lk_errors 0, icp 33.57 µA, pump_match 1.14% and a reset width of 58.1 ps (301 CPU-s). At tt, ss and ff the same bench gave lk_errors 0 and the pump_match of the CI run of commit 00cbf63 (0.42, 1.01 and 0.28%), but the reset width fell from 61.1, 84.4 and 46.0 ps to 52.4, 70.6 and 40.9 ps.

The change was then committed alone (commit 08bd610) and these benches were run on it, schematic, one thread each, at a load average of 1.0 to 4.4:

| Run | Result | CPU-s |
|---|---|---|
| pump at slow and cold, with its seeds | flag transient stopped on the merged units and ran on every unit, 23 comparisons judged right, reset 57.1 to 59.1 ps; the bench then stopped at seed 5 (see below) | 419 |
| `python3 -m benches.spur --corner ff` | stopped in its first probe transient at 0.52 ns, as clr is released ("Timestep too small"), on the merged units and on every unit | 55 |
| `python3 -m benches.spur --corner tt` | reference_spur -73.86 dBc | 638 |
| `python3 -m benches.loop --corner tt` and `--corner ff` | every row met, charge_deviation 17.65 and 9.79%, gain_error 2.42 and 3.95% | 540, 613 |

The spur bench's stop at ff breaks a met row, so attempt 1 was taken out. The same probe deck, with the detector of commit 3cc2859 swapped back in and nothing else changed, ran to its end (12 CPU-s).

### Attempt 2, the mend: slvt outside the reset path

The reset path (the reference and divider flops, the NOR gates and the inverters) stays lvt, so that the reset width holds. The detector alone at slow and cold (clr asserted, ref and fb low, `op`) was run with slvt in sets of its other parts:

| slvt in | Operating point |
|---|---|
| none | failed |
| every device | converged |
| any one of the NAND gates, the output drivers, the transmission gates, the timer's start flop or its load | failed |
| every pair and triple of those five | failed |
| NAND gates, output drivers, start flop and timer load | converged |
| the other four sets of four of those five, and all five | failed |
| every part but the start flop, reference and divider flops | converged |

The operating point is not monotonic in the set, so the set was chosen by these runs and checked by the benches below, rather than derived node by node. With it the spur bench's probe at ff ran to its end, and the pump bench's flag transient at slow and cold converged on the merged units at the first try. The NAND gates, output drivers, start flop and timer load are slvt in commit dd8059a, with the reason beside them in circuits/crebs_pfd.sp.

These runs were made on commit dd8059a, schematic, with `python3 -m benches.BENCH --corner C --folder DIR` and one thread each, four at a time, between 00:49 and 01:16 UTC on 2026-12-23, at a load average of 3.5 to 7.3 with other work on the 8-core machine. The CI values are those of the CI run of commit fdc0f80.

| Row | Limit | tt | ss | ff | CI tt | CI ss | CI ff |
|---|---|---|---|---|---|---|---|
| phase_flag | ≤ 0  | 0 | 0 | 0 | 0 | 0 | 0 |
| pump_match | ≤ 2 % | 0.4227 | 1.007 | 0.2838 | 0.4227 | 1.007 | 0.2838 |
| pump_spread | ≤ 5 % | 3.246 | 3.131 | 3.345 | 3.246 | 3.131 | 3.345 |
| pump_seed_match | ≤ 20 % | 9.333 | 10.89 | 9.83 | 9.333 | 10.89 | 9.83 |
| reference_spur | ≤ -35 dBc | -72.28 | -76.54 | -67.41 | -72.34 | -75.98 | -67.81 |
| count_errors | ≤ 0  | 0 | 0 | 0 | 0 | 0 | 0 |
| charge_errors | ≤ 0  | 0 | 0 | 0 | 0 | 0 | 0 |
| charge_deviation | ≤ 30 % | 14.72 | 9.866 | 7.144 | 18.49 | 11.25 | 7.889 |
| gain_error | ≤ 10 % | 1.657 | 2.342 | 2.722 | 1.772 | 3.157 | 3.414 |
| lock_transistors_typical | ≤ 300 ns | 180 |  |  | 180 |  |  |
| lock_transistors | ≤ 300 ns | 180 | 168 | 168 | 180 | 164 | 164 |
| model_agreement | ≤ 20 % | 2.85 | 3.237 | 3.753 | 2.789 | 2.949 | 3.159 |
| power | ≤ 12 mW | 2.362 |  |  | 2.36 |  |  |
| step_settle_gain | ≤ 300 ns | 236 | 280 | 184 | 236 | 280 | 184 |
| bandwidth_seeds_low | ≥ 5.6 MHz | 7.401 | 6.771 | 8.082 | 7.401 | 6.771 | 8.082 |
| bandwidth_seeds_high | ≤ 10.4 MHz | 9.272 | 8.349 | 8.971 | 9.271 | 8.349 | 8.971 |
| phase_margin_seeds | ≥ 55 deg | 61.12 | 60.42 | 60.13 | 61.12 | 60.42 | 60.13 |
| drift_margin | ≥ 0 mV | 56.64 | 67.6 | 38.8 | 56.64 | 67.6 | 38.8 |
| lock_new | ≤ 1.5 us | 1.23 | 1.258 | 1.226 | 1.23 | 1.262 | 1.226 |
| lock_new_stretch (stretch) | ≤ 1.1 us | 1.23 | 1.258 | 1.226 | 1.23 | 1.262 | 1.226 |
| lock_fallback | ≤ 4.0 us | 3.522 | 3.522 | 3.522 | 3.522 | 3.522 | 3.522 |
| fallback_band | ≥ 0 mV | 61.75 | 82.36 | 60.84 | 61.74 | 82.32 | 60.84 |
| bandwidth_low | ≥ 5.6 MHz | 7.635 | 7.01 | 8.41 | 7.635 | 7.011 | 8.41 |
| bandwidth_high | ≤ 10.4 MHz | 8.762 | 7.958 | 8.465 | 8.762 | 7.958 | 8.465 |
| phase_margin | ≥ 55 deg | 61.6 | 61.05 | 60.24 | 61.6 | 61.05 | 60.24 |
| jitter | ≤ 5.0 ps | 1.387 | 1.708 | 1.133 | 1.386 | 1.707 | 1.132 |
| jitter_stretch (stretch) | ≤ 4.0 ps | 1.387 | 1.708 | 1.133 | 1.386 | 1.707 | 1.132 |

Every row that was met stays met. The tightest are step_settle_gain at ss (280 ns, 20 ns of margin, as in CI), phase_margin_seeds at ff (60.13 deg, 5.13 of margin, as in CI), reference_spur at ff (-67.41 dBc against -67.81 in CI) and lock_transistors at ss and ff (168 ns against 164 in CI, 132 ns of margin). The reset width is 61.9, 85.0 and 47.0 ps at tt, ss and ff, against 61.1, 84.4 and 46.0 ps with lvt devices throughout.

The runs took these CPU times, in seconds:

| Bench | tt | ss | ff |
|---|---|---|---|
| pump | 165 | 159 | 179 |
| spur | 562 | 412 | 817 |
| loop | 632 | 531 | 691 |
| model | 352 | 342 | 418 |

At the crossings the pump bench was run with the environment of the Makefile's crossing rule on the same commit:

| Crossing | phase_flag | pump_match | pump_spread | pump_seed_match | Reset | CPU-s |
|---|---|---|---|---|---|---|
| ss_cold | 0 errors in the flag transient, counted from its printed comparisons by the bench's rule | stopped at seed 5 | stopped | stopped | 70.3 to 73.0 ps | 289 |
| ff_hot | 0 | 1.152% | 3.151% | 10.41% | 61.0 ps | 174 |
| ss_passives | 0 | 1.722% | 2.987% | 12.27% | 85.0 ps | 180 |
| ff_passives | 6 | 0.1136% | 3.500% | 10.60% | 47.0 ps | 175 |

At ff_hot and ss_passives every figure equals that of the crossings run of commit 8a96a0d to its printed digits. At ff_passives the flag stays low at every comparison of +199 and -201 ps, six where the crossings run of commit 8a96a0d had four. The flag's threshold there already lay near 205 ps, and the slvt load and start flop move the timer a little further out (note on the phase flag with passives against transistors). That row stays listed with 6 errors.

### Committed fits

The committed block fits in tests/cases were written again on the detector of commit dd8059a, with its comment on the reset width brought up to date, by `python3 -m model.fit --corner CORNER --write tests/cases/fit_CORNER.json` (schematic, 209, 184 and 261 CPU-s at tt, ss and ff). Their detector figures move as follows. The pump's bit currents differ from those of the replaced files by at most 3.3 nA, against up to 55 µA, and the ring's table by at most 0.01%. The replaced files were written on commit de0d454.

These fits were not written again after the keeper on the timer's start node (commit 9c0a2a9) and the bias cell's squared bypass edge (commits 914d11f and b924593), so their `netlist_sha1` is that of the netlist of commit dd8059a, not of the tree. The logic bench, which reads them, passed in the CI run of commit 47ba1ea. The model and loop benches make their own fits and do not read them. Rewriting them takes `python3 -m model.fit --corner CORNER --write tests/cases/fit_CORNER.json` at each corner, then the logic bench and a whole CI run.

| Figure | tt | ss | ff |
|---|---|---|---|
| Reset width | 63.6 to 64.2 ps | 86.9 to 87.0 ps | 47.5 to 48.2 ps |
| Skew (up longer) | -0.74 to -0.40 ps | 0.56 to 1.43 ps | -1.89 to -1.43 ps |
| Flag threshold, divider late | 144.2 to 154.2 ps | 154.1 ps | 144.3 ps |
| Flag threshold, divider early | 145.8 ps | 155.9 ps | 145.7 ps |

The flag thresholds are known to 10 ps, the spacing of the errors swept, so the late threshold at tt moved by one step past 150 ps. The pump bench judges errors of about ±100 and ±200 ps, and its phase_flag row is 0 at tt, ss and ff. The logic bench on these fits (`python3 -m benches.rtl`, 9 CPU-s, model with the RTL) gives failures 0 and listed_misses 4 of 37 cases, as before.

### Pump bench at slow and cold with seeds

With the detector mended, the pump bench at slow and cold runs its DC rows and the flag transient, and the mismatch seeds 1 to 4 (icp 33.11, 33.75, 32.45 and 33.77 µA, up/down 3.93, 8.65, 12.33 and 4.86%). Seed 5's trim DC run (seed5/dc_trim.sp) then finds no operating point ("trouble with node xbias.enb", gmin and source stepping failed). That deck holds the bias cell and the pump with static up and down levels and no detector, so the stop is in crebs_bias or crebs_cp with seed 5's draw at -40 °C. Scratch copies of that deck from the bench's folder show a weak DC level of the same kind as the detector's:

| Deck | Operating point |
|---|---|
| as the bench ran it | failed in both sweeps (122 CPU-s) |
| with `.temp 0` | converged (under 45 CPU-s) |
| with `rshunt=1e10` in place of `1e11` | converged (under 45 CPU-s) |

The node was not traced at that point.

### Seed 5's trim DC run traced

The bench was run again on commit 6486be1 and stopped at the same run (256 CPU-s, schematic):

```
env SIGNOFF_CORNER=ss_cold SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=-40 \
    SIGNOFF_RSCALE=1.2 SIGNOFF_CSCALE=1.2 python3 -m benches.pump --folder build/x/ss_cold/pump
```

Seed 5's folder was then built again in a scratch folder with the bench's own mismatch function, and its deck is identical to the bench's. These scratch runs, at slow and cold with seed 5's draw, show where the weak level lies:

| Deck | Result |
|---|---|
| `op` with up or down alone, at vtune = 0.2, 0.35 and 0.5 V | converged after dynamic gmin stepping, about 2 CPU-s each |
| the first sweep as the bench runs it | no operating point at vtune = 0.2 V (60 CPU-s) |
| the pump alone, ib_pump from a 0.2508 V source | converged |
| the bias cell alone with its ring load | converged |
| a pmos half beside Nnpass and beside each Ngnp switch, with no mismatch on the added devices | converged |
| a pmos half beside Nnpass alone | converged |
| pmos halves beside the six Ngnp switches alone | no operating point |
| nmos halves beside the up side's Npass and Ngpp switches | no operating point |

An AC impedance probe of every one of the 127 named nodes, 1 A at 1 Hz from the converged operating point at -40 °C, found none above 4.2 MΩ (ib_ring, through rfilt), so no node floats at the solution. The operating point exists, and the sweep's first point does not reach it from its own start.

The weak node is vbne in crebs_cp. Nnpass is an lvt nmos with its gate at vdd that passes vbn, which sits at 0.434 V here, so it has only 0.23 V of gate drive. The other device on vbne, Nnoff, is off. vbne then sits between a device in weak inversion and an off device, the same kind of node as in the detector and the hold divider's decode. The gate lines gn0 and gn5 of the enabled bits are passed from vbne by nmos switches of the same kind. The bias cell and the bench's deck are not involved.

### Attempt 3: pmos halves on the down side's bias switches

Each nmos switch that passes vbn (Nnpass and the six Ngnp switches) was given a one-fin lvt pmos in parallel, driven by enb and by the bit's inverted code, so that these switches became transmission gates. The change was made in circuits/crebs_cp.sp alone (commit 991a0da). It adds seven FinFETs, so every later mismatch draw of every seed moves, and the seeded figures below are those of new draws.

These runs were made on the circuit of commit 991a0da, schematic, with `python3 -m benches.BENCH --corner C --folder DIR` and one thread each, at most four at a time, between 01:48 and 02:19 UTC on 2026-12-23, at a load average of 1.7 to 6.9 with other work on the 8-core machine. The CI values are those of the CI run of commit fdc0f80.

| Row | Limit | tt | ss | ff | CI tt | CI ss | CI ff |
|---|---|---|---|---|---|---|---|
| phase_flag | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pump_match | ≤ 2 % | 0.4168 | 0.9283 | 0.2835 | 0.4227 | 1.007 | 0.2838 |
| pump_spread | ≤ 5 % | 2.431 | 2.514 | 2.45 | 3.246 | 3.131 | 3.345 |
| pump_seed_match | ≤ 20 % | 6.482 | 8.7 | 6.22 | 9.333 | 10.89 | 9.83 |
| reference_spur | ≤ -35 dBc | -75.96 | stopped | -72.57 | -72.34 | -75.98 | -67.81 |
| count_errors | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| charge_errors | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| charge_deviation | ≤ 30 % | 13.86 | 6.244 | 6.646 | 18.49 | 11.25 | 7.889 |
| gain_error | ≤ 10 % | 1.475 | 2.09 | 2.866 | 1.772 | 3.157 | 3.414 |
| lock_transistors | ≤ 300 ns | 180 | 164 | 164 | 180 | 164 | 164 |
| model_agreement | ≤ 20 % | 2.63 | 3.169 | 3.342 | 2.789 | 2.949 | 3.159 |
| power | ≤ 12 mW | 2.362 |  |  | 2.36 |  |  |
| step_settle_gain | ≤ 300 ns | 236 | 280 | 184 | 236 | 280 | 184 |
| bandwidth_seeds_low | ≥ 5.6 MHz | 7.611 | 6.863 | 8.255 | 7.401 | 6.771 | 8.082 |
| bandwidth_seeds_high | ≤ 10.4 MHz | 9.315 | 8.408 | 9.112 | 9.271 | 8.349 | 8.971 |
| phase_margin_seeds | ≥ 55 deg | 61.07 | 60.32 | 60.19 | 61.12 | 60.42 | 60.13 |
| drift_margin | ≥ 0 mV | 56.64 | 67.6 | 38.8 | 56.64 | 67.6 | 38.8 |
| lock_new | ≤ 1.5 us | 1.23 | 1.258 | 1.226 | 1.23 | 1.262 | 1.226 |
| lock_fallback | ≤ 4.0 us | 3.522 | 3.522 | 3.522 | 3.522 | 3.522 | 3.522 |
| fallback_band | ≥ 0 mV | 61.75 | 82.35 | 60.84 | 61.74 | 82.32 | 60.84 |
| bandwidth_low | ≥ 5.6 MHz | 7.635 | 7.014 | 8.41 | 7.635 | 7.011 | 8.41 |
| bandwidth_high | ≤ 10.4 MHz | 8.763 | 7.962 | 8.465 | 8.762 | 7.958 | 8.465 |
| phase_margin | ≥ 55 deg | 61.6 | 61.05 | 60.24 | 61.6 | 61.05 | 60.24 |
| jitter | ≤ 5.0 ps | 1.362 | 1.66 | 1.118 | 1.386 | 1.707 | 1.132 |

lock_transistors_typical was 180 ns at tt, as in CI. The spur bench at ss stopped in seed 1's final transient ("Timestep too small" at 4.371 ns) after its nominal runs had given -90.9 and -102.5 dBc at N = 12 and 20 (65 CPU-s). Every other row that was met stays met, and the reset width is 61.8, 85.0 and 46.9 ps at tt, ss and ff.

The runs took these user CPU times, in seconds:

| Bench | tt | ss | ff |
|---|---|---|---|
| pump | 166 | 152 | 169 |
| spur | 524 | 66, stopped | 635 |
| loop | 563 | 525 | 617 |
| model | 337 | 317 | 397 |

At the crossings the pump bench was run with the environment of the Makefile's crossing rule on the same circuit:

| Crossing | phase_flag | pump_match | pump_spread | pump_seed_match | Reset | CPU-s |
|---|---|---|---|---|---|---|
| ss_cold | 0 | 1.133% | 2.637% | 9.331% | 71.3 ps | 166 |
| ff_hot | 0 | 1.058% | 2.528% | 8.313% | 61.0 ps | 160 |
| ss_passives | 0 | 1.570% | 2.471% | 9.747% | 85.0 ps | 160 |
| ff_passives | 6, the listed miss | 0.1133% | 2.534% | 6.964% | 47.0 ps | 164 |

At slow and cold the bench ran through with every row met. Its DC figures are those of the stopped run within one unit of their last printed digit (33.57 µA at 0.35 V, DAC step 1.008 µA), and seeds 1 to 8 gave 33.90, 33.85, 32.72, 33.31, 35.81, 34.41, 34.23 and 33.99 µA. At ff_passives the flag stays low at +199 and -201 ps, the six errors of the listed row, as with commit dd8059a. The committed fits were not written again on this circuit.

### Why attempt 3 was taken out

The spur bench's stop at ss breaks a met row, so the change was taken out alone (commit 590f4a9). Scratch copies of the stopped deck (seed1/final.sp) show that the stop comes with the new draw, not with the pmos halves:

| Deck of seed 1, spur bench at ss | Result |
|---|---|
| as the bench ran it | stopped at 4.371 ns |
| pmos halves present without mismatch, so every other device keeps the draw of the committed circuit | ran to its end (9 CPU-s) |
| the new draw, with the seven added devices tied to vdd at every terminal | stopped at 4.371 ns (8 CPU-s) |

The last deck is in effect the committed circuit with another seed 1 draw, so the spur bench's seed transient at ss has a weak time step of its own that the committed draw does not meet. It was not traced.

### Spur transient at ss traced

Attempt 3 was applied again (commit 8a65752) on a tree that holds the bias cell's squared bypass edge (commit 914d11f), whose four added devices move every later draw again. With these draws the spur bench at ss ran the nominal sample and seed 1 through and stopped in seed 2's first final run at N = 12 ("Timestep too small" at 4.171 ns, node xbias.enb, 121 CPU-s). A scratch copy of that deck (seed2/final.sp) was run to 4.17 ns with every node saved. The bias cell is static in this deck, and the moving nodes are those of the detector's flag timer:

| Time | act | xs | ys | run | tn | tclr |
|---|---|---|---|---|---|---|
| 1.05 ns, comparison | 0.63 V | 0.68 V | 0.03 V | 0.45 V | 0.66 V | 0.00 V |
| 1.40 ns, timer cleared | 0.01 V | 0.27 V | 0.68 V | 0.00 V | 0.44 V | 0.01 V |
| 2.94 ns | 0.00 V | 0.66 V | 0.44 V | 0.01 V | 0.67 V | 0.00 V |
| 3.77 ns | 0.00 V | 0.66 V | 0.35 V | 0.13 V | 0.66 V | 0.00 V |
| 4.17 ns, stop | 0.00 V | 0.66 V | 0.32 V | 0.46 V | 0.35 V | 0.00 V |

The timer's start flop (Nsa to Nsf) leaves ys floating high once tclr has fallen and act is low, which lasts for the rest of the reference period, up to about 3.6 ns. At ss and 125 °C with seed 2's draw, the leakage of the start stack pulled ys from 0.68 V to 0.32 V within 2.8 ns. As ys passed the threshold of the inverter after it, run rose slowly and the timer started without a comparison, in the quiet part of the period where the step guard allows 100 ps steps, and the solver stopped on that slow edge. This is a weakness of the circuit, since the flop is meant to hold its state for the idle phase, and the deck has no part in it. The nominal and seed 1 draws stay above the threshold by margin alone.

### Attempt 4: the pmos halves with a keeper on the timer's start node

A one-fin lvt pmos with l = 42 nm (Nskeep) was added from vdd to ys with its gate on run, last in crebs_pfd (commit ca812c4), so that ys is held high through the idle phase. The start stack still pulls ys low at a comparison. In the scratch copy of seed 2's deck the keeper held ys at 0.664 V through the idle phase, ys fell to 0.02 V within 30 ps of act as before, and the deck ran to its end (8.7 CPU-s). In the spur bench the keeper keeps the draws of the bias cell and the pump, because the pump comes before the detector there.

These runs were made on commit ca812c4, schematic, with `python3 -m benches.BENCH --corner C --folder DIR` and one thread each, at most four at a time, between 02:28 and 02:55 UTC on 2026-12-23, at a load average of 2.5 to 7.5 with other work on the 8-core machine. The CI values are those of the CI run of commit fdc0f80.

| Row | Limit | tt | ss | ff | Attempt 3 tt | Attempt 3 ss | Attempt 3 ff | CI tt | CI ss | CI ff |
|---|---|---|---|---|---|---|---|---|---|---|
| reference_spur | ≤ -35 dBc | -76.88 | -75.75 | -74.07 | -75.96 | stopped | -72.57 | -72.34 | -75.98 | -67.81 |
| phase_flag | ≤ 0 | 0 | 0 | stopped | 0 | 0 | 0 | 0 | 0 | 0 |
| pump_match | ≤ 2 % | 0.4168 | 0.9283 | stopped | 0.4168 | 0.9283 | 0.2835 | 0.4227 | 1.007 | 0.2838 |
| pump_spread | ≤ 5 % | 1.438 | 1.314 | stopped | 2.431 | 2.514 | 2.45 | 3.246 | 3.131 | 3.345 |
| pump_seed_match | ≤ 20 % | 6.561 | 10.74 | stopped | 6.482 | 8.7 | 6.22 | 9.333 | 10.89 | 9.83 |

The spur bench took 467, 398 and 585 CPU-s at tt, ss and ff, and every seed ran through. The pump bench took 181 and 165 CPU-s at tt and ss, with a reset width of 61.8 and 85.0 ps. At ff it ran its DC rows and the flag transient and then stopped at seed 4's trim DC run, which found no operating point after gmin and source stepping (229 CPU-s). That run holds no detector. A scratch copy of that deck with the seven added devices tied to vdd at every terminal, so that they keep their draws and do nothing, stopped in the same way (90 CPU-s), so the stop comes with the moved draw, as the spur bench's did, and not with the pmos halves themselves. The loop and model benches were not run.

The pump bench at slow and cold, with the environment of the Makefile's crossing rule, ran its DC rows and stopped at the phase flag transient, whose operating point was not found on the merged netlist or on every unit ("Transient op failed, timestep too small", node xbias.enb, 64 CPU-s). Scratch copies of that deck (flag.sp, every unit) show that the stop comes with the bias cell's squared bypass edge, not with the keeper or the pmos halves:

| Flag deck at slow and cold | Operating point |
|---|---|
| as the bench ran it | not found (13 CPU-s) |
| keeper slvt in place of lvt | not found |
| keeper left out | not found |
| keeper and pmos halves left out, the circuits of commit 60cfb02 | not found |
| at 0 °C in place of -40 °C, keeper left out | not found |
| keeper left out, bypass driven by the single inverter of before commit beb5be3 | found |
| keeper left out, Nlatedp at one fin as in commit beb5be3 | found |

The last row's circuit holds the same number of devices, so it keeps every draw. The pump bench on a scratch copy of commit ca812c4 with Nlatedp at one fin, keeper and pmos halves present, ran through at slow and cold (184 CPU-s): phase_flag 0, pump_match 1.132%, pump_spread 1.611%, reset 71.3 ps, seeds 1 to 8 at 33.92 to 35.30 µA, but pump_seed_match 20.32% against 20% (seed 1, and seed 8 at 18.61%) on the draw that the squared edge and the pmos halves give.

### Why the keeper and attempt 3 were taken out again

The pump bench's stop at ff breaks a met row, the loop and model benches were not run on commit ca812c4, and the pump bench at slow and cold still stops. Both changes were therefore taken out together (commit 073b4dc), and the tree's circuits are those of commit 60cfb02. At the other crossings the pump bench on commit ca812c4 gave these figures:

| Crossing | phase_flag | pump_match | pump_spread | pump_seed_match | Reset | CPU-s |
|---|---|---|---|---|---|---|
| ff_hot | 0 | 1.058% | 1.316% | 11.73% | 61.0 ps | 209 |
| ss_passives | 0 | 1.570% | 1.225% | 12.90% | 85.0 ps | 223 |
| ff_passives | 6, the listed miss | 0.1133% | 1.659% | 6.250% | 47.0 ps | 201 |

Three things now stand in the way of this row. The flag transient at slow and cold finds no operating point on the tree as it is, with Nlatedp at two fins (commit 914d11f), whether or not the pump has its pmos halves. The detector's start node floats for most of a period in the spur bench's seed transients at ss, which the keeper mends. And the seeded trim DC runs of the pump bench meet draws on which no operating point is found, at ff on the draw that the pmos halves give, as at slow and cold on seed 5's draw of the committed circuit, so the weak DC level of the pump's gate lines is not yet mended for every draw.

### The keeper landed alone

The keeper mends a weakness of the detector at every draw, since ys floats for most of a period at ss whatever the pump's draw, so it was run again without the pmos halves, on the tree of commit 87e5b6d with the bypass edge of commit b924593. These runs were made with `python3 -m benches.BENCH --corner CORNER --folder DIR` (schematic, one thread each, eight at a time, 02:57 to 03:09 UTC on 2026-12-23, at a load average of 5 to 6 with nothing else running).

| Bench | tt | ss | ff | CPU-s (tt, ss, ff) |
|---|---|---|---|---|
| pump: phase_flag, pump_spread, pump_seed_match | 0, 2.639%, 9.863% | 0, 2.603%, 10.997% | 0, 2.696%, 9.731% | 214, 193, 216 |
| spur: reference_spur | -75.70 dBc | -75.92 dBc | -75.71 dBc | 540, 488, 677 |
| model: step_settle_gain, phase_margin_seeds, lock_new | 236 ns, 61.04°, 1.226 µs | 280 ns, 60.31°, 1.254 µs | not run | 442, 424 |

The pump's figures equal those of the bypass edge's runs without the keeper, because the detector follows the pump in that bench's netlist. Every printed row is met. The keeper is therefore in the tree, while the pmos halves stay out. The pump bench at slow and cold on the same tree stopped at the phase flag transient, as the table above shows for the bypass edge's Nlatedp at two or more fins (43 CPU-s). The whole CI run recorded in the note on CI time runs every other bench on it.

### Analysis

After four attempts the row stays listed. Its best figure is attempt 3's run at slow and cold on commit 991a0da, in which every pump row is met. The cause of seed 5's stop is traced to vbne in crebs_cp, and the pmos half beside Nnpass lets that run converge, but the same halves meet another draw at ff on which the trim DC run finds no operating point. The spur bench's stop at ss is traced to the detector's start node, and the keeper, now in the tree, mends it. On the present tree the flag transient at slow and cold also needs the bypass edge's Nlatedp at one fin. Any FinFET added to the bias cell or the pump moves every later draw, so each of these mends must be run through every seeded bench together.

## Ring current noise with fast passives on slow transistors

### Figures

The ringnoise bench on commit 28d965f gave 13.22 ppb/√Hz at 1 MHz, 10.49 at 10 MHz and 10.40 at 100 MHz, with 1.691 mA in the header at band 1 (5.048 GHz), the same as in the crossings run. At the ss corner the same bench gives 11.23 (note on ring current noise).

### Cause

With rscale = 0.8 the degeneration resistors of the fixed header and of the tuning path are 20% smaller than at tt, and 33% smaller than at the ss corner, which runs at the same 125 °C. Their gm/I rises, and these two parts carried 8.13 and 6.81 of the 11.23 ppb at the ss corner. The filter's share rises as well, because both its resistor and its capacitor are smaller.

### Attempt 1: a larger filter resistor

rfilt was raised from 3.5 MΩ to 5 MΩ (times rscale), which lowers the noise of rfilt on the 15 pF by 1.2 times and the residue of the diode and units by 1.4 times. The bench gave 12.77 ppb/√Hz at the crossing (20 CPU-s), still missed, and the change was taken out. It confirms that the filter is not the main part at this crossing, and a larger resistor also raises the drift that the header's gate leakage causes across it.

### Attempt 2: a larger filter capacitor

cfilt in crebs_vco was raised from 15 pF to 20 pF (times cscale), which lowers the noise that rfilt leaves on the header's gate by 1.33 times at 1 MHz. The ringnoise bench at the crossing on commit 0b8773d with that change gave 12.34 ppb/√Hz (20 CPU-s), still missed. The change was taken out.

### Attempt 3: the larger capacitor and more degeneration

With cfilt at 20 pF, the fixed header's source resistor (rheadsource) was raised from 30.8 to 38.5 Ω (times rscale) and the diode's (rdiosource) from 607 to 759 Ω, 1.25 times each, so the diode still matches the header. The ringnoise bench gave 12.09 ppb/√Hz at the crossing (27 CPU-s) and 10.81 at the ss corner (against 11.21 in the CI run of commit 00cbf63), so the row is still missed by 0.7%. The ring's supply node vp fell from 0.418 to 0.411 V at the crossing, which is the headroom that more degeneration costs. The change was taken out, and none of the benches at tt, ss and ff was run on it.

### Analysis

After three attempts the row stays missed, with 12.09 ppb/√Hz as its best figure. With passives 0.8 times their tt value at 125 °C, every degeneration resistor of the current path is a third smaller than at the ss corner, so each device's gm/I is higher at the same current. Meeting 12 ppb/√Hz here would take about 1.4 times the degeneration of the present design in the headers and the tuning pair, which the 0.25 V of headroom at ss does not leave (note on ring current noise, Thermal floor), or a larger filter capacitor than 20 pF together with it. The tuning pair's resistors, which set the other large part, were not changed in any attempt.

## Start error with fast passives on slow transistors

### What failed

bias_start_error was 0.527% against 0.5% in the crossings run on commit 8a96a0d, with bias_drift 1.33%. The oscillator bench at this crossing on commit 3cc2859 gave the same figures (0.527% and 1.33%, 442 CPU-s), with the worst error in seed 8 at code 15. Seed 8's ib_ring sat at 0.3556 V at the first window against 0.3542 V at its diode.

### Cause

Scratch copies of the bench's start deck on commit 3cc2859, with the timer's and the bypass's nodes saved and the run taken past the bias step, show how ib_ring reaches the first window. When the boost lets go, 5 to 6 ns after en, ib_ring is up to 16 mV away from the diode's final level in seed 8. The diode then settles the 15 pF through the bypass with a time constant of about 25 ns, which is no shorter than at tt, because the diode's conductance at ss and 125 °C is low. The timer scales with both passives, however, and trips between 64 and 72 ns after en over the eight seeds, against about 105 ns at tt. Seed 8 is still 1.5 mV off when the bypass opens, and ib_ring then holds that error for the rest of the step.

The bypass also let go early. The timer's inverter drove the bypass's gate with its own slow ramp, which fell from 0.6 to 0.1 V between 50 and 80 ns after en. The switch turns off once its gate is less than a threshold above ib_ring (about 0.35 V), so ib_ring stopped following the diode about 5 ns before the gate reached half the supply.

The same scratch runs give the timing at every corner and crossing (seed 8, circuit of commit 3cc2859). The opening time is where the bypass's gate crosses half the supply.

| Corner | Bypass opens | Settling time constant | ib_ring against the diode's final level at 160 ns |
|---|---|---|---|
| tt | 108.5 ns | 24 ns | +0.29 mV |
| ss | 157.5 ns | 44 ns | +0.79 mV |
| ff | 69.2 ns | 13 ns | +0.03 mV |
| ss_cold | 157.5 ns | 34 ns | +0.33 mV |
| ff_hot | 70.0 ns | 18 ns | +0.46 mV |
| ss_passives | 70.7 ns | 25 ns | +1.38 mV |
| ff_passives | 154.4 ns | 26 ns | +0.04 mV |

A longer timer is not possible, because at ss its slowest seeds already reach half the supply close to the first window (seed 5 at 159.8 ns, seed 8 at 157.5 ns). A timer that does not scale with the passives was also ruled out in scratch runs. A 1 pF capacitor charged from a one-fin copy of the diode opened the bypass 97 ns after en at this crossing, but 143 ns after en at ss without mismatch and not within 200 ns at slow and cold, where the units' current falls. The gate capacitance of the kit's FinFETs moves with the process corner (0.8 times its tt value at ss and 1.35 times at ff, from an AC probe of a 100-fin pmos_slvt), so a FinFET capacitor in the timer would spread its delay further.

### Attempt 1: a squared bypass edge

Two more inverters were placed between the timer's inverter and the bypass's gate (commit beb5be3), so that the bypass stays fully on until the timer trips and its gate then falls from 0.6 to 0.1 V in about 0.3 ns. The diode therefore settles ib_ring up to the moment the bypass opens. The new devices are placed last in crebs_bias, so every other device of the cell keeps its mismatch draw. The blocks that follow crebs_bias in a netlist (crebs_vco in the oscillator bench, crebs_pfd and crebs_cp in the pump bench) draw new offsets, so the seeded rows of those benches move.

The oscillator bench gave 0.395% at this crossing and met every row at tt, ss, ff and the other three crossings, and the pump and ringnoise benches kept their rows (table below). In the scratch start deck, however, seed 5 at ss now opened the bypass 160.7 ns after en, 0.7 ns into the first search window, and seed 8 at 158.4 ns. The slow edge had turned the switch off several nanoseconds before its gate reached half the supply, and the squared edge gave that time back to the slowest seeds at ss as well. The bench reads ib_ring at 160 ns, so a bypass that is still on then reads as no error, and the bench can't see this. The change was kept and amended by attempt 2.

### Attempt 2: the squared edge tripping higher

The first added inverter's pmos has two fins instead of one (commit 914d11f), so it trips higher on the timer's slow ramp and the bypass opens earlier. The ramp is 2.25 times slower at ss than at this crossing, so the same step in voltage costs 2.25 times more time at ss. In the scratch start deck, seed 5 at ss opened at 157.7 ns and seed 8 at this crossing at 69.9 ns (70.7 ns before attempt 1). Over the eight seeds the bypass then opened between 141.4 and 157.7 ns after en at ss. At slow and cold seed 5 opened at 160.5 ns, 0.5 ns into the first search window, and at slow passives on fast transistors it opened at 157.5 ns (seeds 5, 7 and 8 run there, the three slowest at ss). Before attempt 1 the slow edge of seed 5 crossed half the supply at 160.9 ns at slow and cold, and was below 0.45 V from 156.2 ns. The bypass of seed 5 at slow and cold therefore opens about 2 ns later than before, and inside the first window. Its opening there moved ib_ring by 0.08 mV in that run, far less than the 0.5% row allows, but the bias step no longer covers it. This stays listed in signoff/pending.

Attempt 2 keeps every row met and is in the tree. The sequencer still waits 40 reference cycles (30 bias and 10 hold cycles, 160 ns at 250 MHz) before the first search window, the oscillator bench reads ib_ring after the same 40 cycles, and the model takes the bias step from the same RTL, so none of them changed.

### Results

Every figure below is from the schematic, from `python3 -m benches.vco`, `python3 -m benches.ringnoise` and `python3 -m benches.pump`, each with `--folder DIR`. The corners were run with `SIGNOFF_CORNER` set and the crossings with the environment of the Makefile's crossing rule. The runs of attempt 1 were made on commit beb5be3 from 00:36 to 00:58 and those of attempt 2 on commit 914d11f from 01:06 to 01:30 on 2026-12-23, three at a time with one core each, at a load average of 2 to 7 on the 8-core machine. The figures before the change are those of the CI run of commit fdc0f80 at tt, ss and ff, of the run of 3cc2859 above at this crossing, and of the Crossings document's later runs and table at the other crossings (commits c8f24d6, 8a96a0d and e8ea428).

| Corner | bias_start_error before, attempt 1, attempt 2 | bias_drift before, attempt 1, attempt 2 | vco bench CPU time, attempt 2 |
|---|---|---|---|
| tt | 0.162, 0.145, 0.149% | 0.736, 0.689, 0.693% | 451 s |
| ss | 0.237, 0.171, 0.183% | 1.411, 1.403, 1.403% | 441 s |
| ff | 0.141, 0.151, 0.153% | 0.249, 0.273, 0.271% | 637 s |
| ss_cold | 0.240, 0.200, 0.202% | 0.625, 0.573, 0.576% | 476 s |
| ff_hot | 0.203, 0.183, 0.187% | 1.041, 1.068, 1.073% | 407 s |
| ss_passives | 0.527, 0.395, 0.414% | 1.329, 1.236, 1.252% | 482 s |
| ff_passives | 0.060, 0.080, 0.081% | 0.430, 0.449, 0.449% | 551 s |

Every other row that these benches print was met in both attempts. The unseeded rows of the oscillator bench (range, overlap and cover rows) and the pump's match and phase flag rows equal those before within one unit of their last printed digit, and ring_current_noise is unchanged (9.248, 11.21 and 7.718 ppb/√Hz at tt, ss and ff, and 13.22 at this crossing, which stays listed). The seeded rows moved with the new draws of the blocks after crebs_bias, and stay met:

| Row | Limit | tt before, attempt 2 | ss before, attempt 2 | ff before, attempt 2 |
|---|---|---|---|---|
| cover_low_seeds | ≤ 3 GHz | 2.336, 2.370 | 2.217, 2.229 | 2.548, 2.584 |
| cover_high_seeds | ≥ 5 GHz | 6.963, 7.256 | 5.730, 5.909 | 8.785, 9.189 |
| pump_spread | ≤ 5% | 3.246, 2.639 | 3.131, 2.603 | 3.345, 2.696 |
| pump_seed_match | ≤ 20% | 9.333, 9.863 | 10.885, 11.00 | 9.830, 9.731 |

At the crossings cover_high_seeds rose to 5.587 GHz at slow and cold (from 5.196) and to 5.893 GHz at this crossing (from 5.671). The pump bench took 171, 150 and 182 CPU-s at tt, ss and ff, and the ringnoise bench about 20 CPU-s a run. The pump's figures of both attempts are the same, as its decks hold en high.

The new draws also reach every other seeded run that places crebs_bias ahead of other blocks, namely the model bench's seed rows (bandwidth_seeds_low, bandwidth_seeds_high, phase_margin_seeds) and the spur bench's seeds. The search benches, which run the bias cell's start ahead of the band search, were not run either. These benches wait for the next whole CI run.

## Late bypass at slow and cold

### What failed

With the squared edge of commit 914d11f, seed 5's bypass at slow and cold opened 160.5 ns after en, 0.5 ns into the first search window, and at ss every seed opened by 157.7 ns. The oscillator bench reads ib_ring at 160 ns, so it can't see an opening this late.

### How the opening was timed

The opening times come from a scratch copy of the oscillator bench's start deck, run in a build folder for each mismatch seed (schematic). The copy saves late, lateb, lated and bypass inside crebs_bias, runs 200 ns past en instead of 160 ns, and takes the bench's step caps of 20, 10 and then 5 ps. The opening time is where the bypass's gate falls through half the supply, counted from the start of en's edge. Each seed takes 20 to 45 CPU-s. On commit 914d11f this deck gave seed 5 at slow and cold 160.45 ns and seed 8 at fast passives on slow transistors 69.85 ns, as found before.

### Cause

The timer is an RC ramp on late that the first inverter (Nlatep, Nlaten) trips near half the supply at every corner. Its delay therefore scales with rscale times cscale, which is 1.44 at ss, at slow and cold and at slow passives on fast transistors, and 0.64 at fast passives on slow transistors. A faster timer helps the slow corners and costs bias_start_error at fast passives on slow transistors, where the diode settles ib_ring through the bypass with a time constant of about 25 ns. A trip change that moves the opening more at -40 °C than at 125 °C therefore helps the worst case at the least cost.

Single runs of seed 5 at slow and cold and seed 8 at fast passives on slow transistors (the slowest and the worst start error) compared these trip changes before an attempt was chosen:

| Nlatep | Nlaten | Nlatedp | Seed 5 at slow and cold | Seed 8 at fast passives |
|---|---|---|---|---|
| slvt, 1 fin | slvt, 1 fin | 2 fins | 160.45 ns | 69.85 ns |
| slvt, 1 fin | slvt, 2 fins | 2 fins | 138.97 ns | 57.42 ns |
| slvt, 2 fins | slvt, 3 fins | 2 fins | 147.39 ns | 62.23 ns |
| slvt, 3 fins | slvt, 4 fins | 2 fins | 151.04 ns | 64.34 ns |
| lvt, 1 fin | slvt, 1 fin | 2 fins | 141.31 ns | 61.97 ns |
| lvt, 2 fins | slvt, 1 fin | 2 fins | 159.17 ns | not run |
| lvt, 3 fins | slvt, 2 fins | 2 fins | 151.51 ns | 68.58 ns |

A stronger nmos alone moves fast passives on slow transistors by a larger share of its delay than slow and cold. An lvt pmos against a slvt nmos moved the opening much more at -40 °C than at 125 °C in these runs, and the 3-fin lvt pmos against the 2-fin nmos gives slow and cold 9 ns for 1.3 ns at fast passives on slow transistors.

### Attempt 1: an lvt pmos against a 2-fin nmos

Nlatep became a 3-fin pmos_lvt and Nlaten a 2-fin nmos_slvt (commit 5a08734). Both keep their place in the cell, so every device keeps its mismatch draw. Over the eight seeds the bypass opened between 132.6 and 151.5 ns after en at slow and cold, and by 152.2 ns with slow passives on fast transistors. At ss, however, it opened between 138.7 and 157.0 ns, because at 125 °C the lvt pmos moves the trip little. The oscillator bench at fast passives on slow transistors gave bias_start_error 0.441% (seed 8, code 15) and bias_drift 1.256%, and every other row as on commit 914d11f (458 CPU-s). The attempt holds every row, but seed 5 at ss opens only 3 ns ahead of the window, so attempt 2 was built on it.

### Attempt 2, the mend: more skew in the squaring inverter

On top of attempt 1, Nlatedp, the pmos of the first squaring inverter, has 4 fins instead of 2 (commit b924593), so that inverter trips higher on lateb's falling ramp. The opening times over the eight seeds are these:

| Corner | Seed 1 | Seed 2 | Seed 3 | Seed 4 | Seed 5 | Seed 6 | Seed 7 | Seed 8 |
|---|---|---|---|---|---|---|---|---|
| ss | 141.52 | 140.82 | 138.04 | 144.78 | 154.45 | 136.87 | 147.10 | 150.87 |
| ss_cold | 137.30 | 137.30 | 133.82 | 140.82 | 150.92 | 132.18 | 142.29 | 146.13 |
| ff_passives | 138.39 | 138.49 | 134.73 | 141.08 | 151.17 | 133.39 | 142.52 | 145.97 |

Times are in ns after en. Seed 8 at fast passives on slow transistors opens at 67.62 ns (69.85 ns on commit 914d11f). The slowest seed at each slow corner now opens at least 5.5 ns ahead of the first search window. The cost is bias_start_error at fast passives on slow transistors, which rose from 0.414% to 0.460% (seed 8, code 15), inside its 0.5% row.

### Results of the bypass attempts

Every figure below is from the schematic, from `python3 -m benches.vco --folder DIR` with `SIGNOFF_CORNER` set at the corners and the environment of the Makefile's crossing rule at the crossings, one thread each, three runs at a time, from 02:05 to 02:48 UTC on 2026-12-23 at a load average of 3 to 6 on the 8-core machine. The opening scans above took 198, 114 and 262 CPU-s (attempt 1, slow and cold, ss, fast passives) and 176, 186 and 345 CPU-s (attempt 2, ss, slow and cold, fast passives), two seeds at a time.

| Corner | bias_start_error on 914d11f, 5a08734, b924593 | bias_drift on 914d11f, 5a08734, b924593 | vco bench CPU time on b924593 |
|---|---|---|---|
| tt | 0.149, not run, 0.164% | 0.693, not run, 0.708% | 445 s |
| ss | 0.183, not run, 0.210% | 1.403, not run, 1.414% | 451 s |
| ff | 0.153, not run, 0.163% | 0.271, not run, 0.270% | 596 s |
| ss_cold | 0.202, not run, 0.246% | 0.576, not run, 0.619% | 471 s |
| ff_hot | 0.187, not run, 0.197% | 1.073, not run, 1.083% | 415 s |
| ss_passives | 0.414, 0.441, 0.460% | 1.252, 1.256, 1.271% | 468 s (458 s on 5a08734) |
| ff_passives | 0.081, not run, 0.086% | 0.449, not run, 0.442% | 618 s |

Every other row of the oscillator bench was met in every run, and the unseeded rows and the seeded cover rows equal those on commit 914d11f within one unit of their last printed digit, because both changes keep every mismatch draw. At tt, ss and ff cover_low_seeds is 2.370, 2.229 and 2.583 GHz and cover_high_seeds 7.256, 5.909 and 9.189 GHz. The ringnoise bench on b924593 gives 9.248, 11.21 and 7.718 ppb/√Hz at tt, ss and ff (26, 22 and 22 CPU-s), unchanged. The pump bench on b924593 gives phase_flag 0, pump_match 0.4227, 1.007 and 0.2838%, pump_spread 2.639, 2.603 and 2.696% and pump_seed_match 9.863, 11.00 and 9.731% at tt, ss and ff (177, 179 and 201 CPU-s), the figures of commit 914d11f, as its decks hold en high.

The rise of bias_start_error at every corner follows from the earlier opening, which leaves the diode less time to settle ib_ring through the bypass. The tightest figure is 0.460% at fast passives on slow transistors, 0.04% inside its row, against 0.414% before. Attempt 1 alone would keep 0.441% there, but its slowest seed at ss opens only 3 ns ahead of the first search window. The model, spur, loop and search benches were not run on these commits and wait for the next whole CI run.

## Pump's trim DC run with slow passives on fast transistors

### What failed

In the crossings run of commit 47ba1ea (`make -k -j4 crossings`, schematic) the pump bench with slow passives on fast transistors ran its flag transient (6 wrong reads, the listed phase_flag row) and seeds 1 and 2, and then stopped at seed 3's trim DC run, which found no operating point (build/crossings/ff_passives/pump/seed3/dc_trim.log). The pump bench at this crossing had run through on commits dd8059a and ca812c4.

### Cause

The trim DC deck holds only the bias cell and the pump, so neither the detector's slvt gates nor its keeper is in it. Between those runs and this one the bias cell's squared bypass edge came in (commits 914d11f and b924593). It changed the timer's devices and, with its four added devices, moved the mismatch draws of the pump. The run of commit ca812c4 also held the pmos halves beside the pump's down-side bias switches, which mend the weak node vbne at slow and cold. The likely cause is therefore the same weak DC level of vbne on the new draw. It was not traced further. The row crossing-ff_passives-pump in signoff/pending records it.

### Attempt 1: the pmos halves on the present tree

The pmos halves of commit 991a0da (attempt 3 on the pump at slow and cold) were applied to a scratch copy of commit 28ec20a, whose circuits are those of commit 47ba1ea, and these benches were run with `python3 -m benches.BENCH --folder DIR`, `--corner` or the crossing's environment from the Makefile (schematic, one thread each, eight at a time, 04:32 to 04:45 UTC on 2026-12-23, at a load average of 3 to 6 with nothing else running).

| Bench | Corner | Figures | CPU-s |
|---|---|---|---|
| pump | ff_passives | ran through: lk_errors 6 (the listed phase_flag row), pump_match 0.113%, pump_spread 1.659%, pump_seed_match 6.250%, reset 47.0 ps | 184 |
| pump | ss_cold | stopped at the flag transient, as without the halves | |
| pump | tt, ss, ff | lk_errors 0, pump_match 0.417, 0.928 and 0.283%, pump_spread 1.438, 1.314 and 1.533%, pump_seed_match 6.561, 10.74 and 6.479% | 171, 181, 182 |
| spur | tt, ss, ff | reference_spur -76.89, -75.75 and -74.06 dBc | 478, 396, 618 |

Every row these benches print is met at tt, ss and ff, and the pump's stop at this crossing is mended. The halves move the mismatch draws of every block after the pump, so the loop, model and search benches, and a whole CI run, must pass on them before they land. None of those was run in the time available, so the change is not in the tree and the row stays listed with this attempt.
