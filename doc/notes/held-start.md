# Held start of the transients

## Rule

Every transient whose deck holds the detector, the prescaler, the counter or the window flop starts from the logic's reset state, and that state is reached by a supply ramp. With `uic` every node starts at 0 V, the supply ramps from 0 V to vdd over 2 ns with every reset and clear of the logic asserted, and the bench's own schedule begins at 3 ns. Where a bench starts its analog blocks from their own operating point, it runs the ramp alone first and sets the logic's nodes at its end with `.ic` in every run after it, so that no operating point is solved through a dynamic node.

The ramp and the start are `spice.RAMP` and `spice.START`, which the benches pass to their decks as tramp and tstart. The decks shift every stimulus by tstart (the `td` of a PWL source, the delay of a pulse), so every window, step and comparison keeps its time relative to the release of its reset, clear or enable. The benches read their waveforms through `spice.from_start`, which counts time from tstart and drops the ramp. No deck names a node inside a circuit for the start. The nodes carried into later runs are taken from the held run by `spice.held_state`, every node inside an instance except those of the bias cell, the pump, the ring, the filter and the ring and divider stand-in. The bench's own presets stay its own `.ic` lines: vtune and vc1, the loop's pump and bias operating point with ib_ring (preset.spice), and the ring's lopsided kick in the transistor loop.

| Deck | Bench | Start |
|---|---|---|
| benches/decks/pump_flag.sp | pump, flag transient | ramp in the run, clear held to 1 ns after tstart |
| model/decks/pfd.sp | detector fit (model, loop) | ramp in the run, clear held to 1 ns after tstart |
| benches/decks/divider.sp, divider_hold.sp | divider | ramp in the run, reset held as before, clock from tstart |
| model/decks/divider.sp | divider fit (model, loop) | ramp in the run, reset held as before, clock from tstart |
| benches/decks/search.sp, search_band.sp | search | ramp in the run, bias enable at 0.5 ns after tstart |
| benches/decks/spur.sp | spur | held run (reset = 1), then the operating point with the detector at its reset state |
| benches/decks/loop_a.sp | loop, run A | held run, then every run from its end state at full supply |
| benches/decks/loop.sp | loop, run B and the whole loop | held run, then every run from its end state at full supply |
| benches/behavioural/loop.sp | loop, behavioural whole run | held run, then the operating point with the logic at its reset state |

The other decks hold no dynamic node and keep their start. The oscillator and ring-noise transients (vco.sp, vco_ring.sp, vco_bias.sp, ringnoise_op.sp) already start with `uic` from 0 V, with the bias cell's enable low where the cell is in the deck. The settled and forced bias runs, the ring's fit and jitter decks, the hold divider's fit, the pump's DC sweeps and the loop's pump preset solve operating points of static blocks and the ring, which no dynamic node enters.

## Ramp length

The first ramp tried was 1 ns, on the pump bench's flag transient at slow and cold, and it ran. Run A of the loop bench on the detector of commit fc48379 was then run in a copy of its folder, 20 ns of the closing run at a 50 ps step cap (schematic, tt):

| Start | fc48379 detector | Present detector |
|---|---|---|
| supply at vdd from 0 s, logic at 0 V (the deck before this change) | stopped at 30 ps, node ref | ran |
| ramp of 250 ps in the run | stopped at 128 ps, node ref | not run |
| ramp of 250 ps, steps held to 5 ps through the first nanosecond | stopped at 111 ps, node ref | stopped at 111 ps, node ref |
| ramp of 1 ns, steps held to 5 ps | stopped at 661 ps, node ref | ran |
| ramp of 2 ns, with or without the 5 ps steps | ran | not run in the copy (the bench's held run below) |
| logic from the end of a 2 ns held run, supply at vdd from 0 s, pump and bias preset | ran | ran |

A ramp that is short against the detector's own time constants at low supply loses convergence at the reference input, whatever the detector. 2 ns is the shortest that ran in every case, so every deck uses it. The last row is the form that the loop bench uses, because a ramp in the run itself would start the pump and bias from 0 V. In the same copy their slow nodes took 140 ns (ib_pump, vbn) and more than 250 ns (dump, 2.6 mV off at 299 ns) to settle, and vtune moved by 2 mV. Run A steps the loop 5.2 ns after its start, so the pump and bias keep the bench's own preset.

## Known stops

Both known stops run through on the rule.

- The pump bench's flag transient at slow and cold (ss, 0.665 V, -40 °C, rscale = cscale = 1.2), with the bias cell's squaring inverter Nlatedp at four fins as in the tree, ran with its seeds on commit b79a59e: lk_errors 0 at all 23 comparisons, reset 71.35 ps, pump_match 1.136% (schematic, 198 CPU-s).
- Run A of the loop bench at tt, with the detector of commit fc48379 in a copy of the tree that is not committed, ran through with settle_ns 180.0 and model_error_pct 2.61 (schematic with the ring and divider fitted, 446 CPU-s). The same run on the present detector gives 180.0 and 2.72.

## Runs

Every figure below is from the schematic, `python3 -m benches.BENCH --folder DIR` at tt on commit b79a59e, and for the spur bench on commit a244236, which holds its divider input still in the held run (below), one thread each, two at a time, from 07:53 to 08:45 UTC on 2026-12-23 at a load average of 7 to 10 from other work on the 8-core machine. The tree holds the per-instance mismatch draws of commit 6256c34. The column before is the README's tt column (CI run of commit 47ba1ea), except where a run of commit c92fc23, the same tree without this change, is named.

| Bench | Row | Before | Held start | CPU-s |
|---|---|---|---|---|
| pump | phase_flag (lk_errors) | 0 | 0 | 186 |
| pump | pump_match | 0.42% | 0.4227% | |
| pump | reset width | 61.89 ps (c92fc23) | 62.22 ps | |
| pump | pump_spread, pump_seed_match | 2.64%, 9.9% | 4.107%, 10.99% | |
| divider, band part | divide_errors, mc_delay | 0, 104 ps | 0, 103.6 ps | 193 |
| divider, hold part | count_hold, hold_count | 0, 0 | 0, 0 | 129 |
| search, N = 20 | search_window, hold_settle | 0, 22.7 ns | 0, 22.65 ns | 456 |
| spur, nominal only | spur at N = 12 and 20 | -88.3, -83.07 dBc (c92fc23) | -88.1, -83.13 dBc | 65 |
| loop | lock_transistors, model_agreement | 180 ns, 2.9% | 180.0 ns, 2.72% | 614 |
| loop | power, count_errors, charge_errors | 2.36 mW, 0, 0 | 2.362 mW, 0, 0 | |
| loop | charge_deviation, gain_error, charge offset | 14.78%, 1.64%, +4.14 ps (c92fc23) | 18.48%, 1.13%, +3.98 ps | |
| model | lock_new, lock_fallback, fallback_band | 1.226 µs, 3.522 µs, 62 mV | 1.226 µs, 3.522 µs, 61.7 mV | 397 |
| model | bandwidth_low, bandwidth_high, phase_margin | 7.63, 8.76 MHz, 61.6° | 7.634, 8.762 MHz, 61.60° | |
| model | step_settle_gain, drift_margin, jitter | 236 ns, 57 mV, 1.39 ps | 236 ns, 56.5 mV, 1.387 ps | |
| model | bandwidth_seeds_low, bandwidth_seeds_high, phase_margin_seeds | 7.60, 9.35 MHz, 61.0° | 7.098, 9.191 MHz, 61.20° | |

Run B's charge_deviation rose from 14.78% to 18.48%, both in cycle 7, inside the 30% row. Its error there is 25.7 ps against 26.7 ps before and its charge 0.59 fC against 0.64 fC, so the cycle sits nearer the 20 ps threshold, where the deviation is the pump's charge offset over the error. The pump and bias start from the same preset in both runs. What differs is the logic's start. Before the change the detector's and divider's nodes started at 0 V with the supply up, and on the held start they start at their reset levels. Which node moves the charge was not isolated by a run.

The behavioural whole loop (`python3 -m benches.loop --whole --behavioural`, every block a stand-in, tt) ran through its held run and settled in 168.0 ns (43 CPU-s). It prints no figure and was not run before the change.

The detector's fit (23 comparisons, flag and reset of each to 0.1 ps) and the divider's fit (edge counts and the delays of 60.6, 59.3 and 51.7 ps) print the same digits as the run of the decks before this change in the loop bench at tt. The seeded rows moved with the per-instance draws of commit 6256c34, which this change does not touch, because the pump's seeds are DC runs and the model's seed rows come from them. The spur bench was run without its seeds. The oscillator and ring-noise benches hold no changed deck and were not run.

At the crossings the pump bench gave these figures (environment of the Makefile's crossing rule):

| Crossing | Result | CPU-s |
|---|---|---|
| ss_cold | ran through: phase_flag 0, pump_match 1.136%, reset 71.35 ps, pump_spread 4.480%, pump_seed_match 19.34% (seed 1) | 198 |
| ff_passives | flag transient ran, 6 wrong reads (the listed phase_flag row, the flag low at +199 and -201 ps), reset 47.28 ps; then seed 1's trim DC run found no operating point (node xbias.enb) | 226 |

The stop with slow passives on fast transistors is the listed stop of the pump's trim DC sweep, which is an operating point of the bias cell and the pump with no dynamic node and no transient. On the per-instance draws it comes at seed 1 rather than seed 3. The same flag deck before this change, on commit c92fc23, still stops at slow and cold (`--no-mismatch`, node xbias.enb).

## Spur bench's held run

The first spur run on the rule stopped in its first probe at 0.54 ns, as the clear is released ("Timestep too small", node xbias.enb, on the merged units and on every unit). The held run had left the divider's first edge at 1 ns, so fb rose while the clear was held, and the divider flop's stack node dc kept 0.50 V from it where the free operating point had put 0.026 V. With only that node changed back the probe ran to its end, and with any one of the eight other differing floating nodes changed it still stopped. The held run now keeps both inputs still, with the divider's first edge after its end, so the detector is held exactly as the rule says.

In the CI run of commit 19324fa the spur bench's held run itself then stopped 0.77 ns into the supply ramp at tt and at ff ("Timestep too small", node xbias.enb), at its step cap of 100 ps, while it ran at ss. A copy of the tt run ran through with the cap at 10 ps or 5 ps, and stopped at the same instant with a 100 GOhm shunt on every node, so the stop was the step across the bias cell's enable as the ramping supply passes its threshold. The held run now takes a 10 ps cap, which costs nothing in a 3 ns run, and the spur bench at tt and ff then passed its held runs (commit ffb6d45, schematic).
