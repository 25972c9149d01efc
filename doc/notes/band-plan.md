# Oscillator and band plan

## Design

crebs_vco is a three-stage ring whose stages share one supply node (vp), so that the ring runs as a current-controlled oscillator. Two degenerated PMOS headers feed vp. The fixed header (Nhead) takes its gate from ib_ring, a filtered voltage from the bias cell. The tuning header (Ntunehead) mirrors one to one the current of an NMOS whose gate is vtune (Ntune), so vtune adds to the ring current, and it drives only a gate (no DC current). vp is decoupled by 0.5 pF. The current path is designed for its noise, as described in the note on the ring's current noise.

Every ring node carries fixed slvt PMOS gate capacitance and a binary bank of slvt PMOS gate capacitors. The bank devices have their source and drain on a bank line, which an inverter pair drives to vdd when its bit is 1 (the channel inverts over the whole ring swing, which adds capacitance) or to vss when the bit is 0 (only overlap capacitance remains). The first squarer stage runs from vp with the ring's own p to n ratio, so it switches where the ring does, and the second stage restores full swing at ck.

crebs_bias makes a current and a voltage from a resistor divider at vdd/2. Both follow the divider directly, so the cell has no zero-current state.

- ib_pump: an amplifier holds the drain of sixteen degenerated pump units at vdd/2 across a resistor, and its output is the gate line of every pump unit, so the pump reference is vdd/(2R) and Icp·R is constant. The note Pump reference amplifier describes it.
- ib_ring: fifteen one-fin slvt NMOS units with their gates at vdd/2 sink about 96 uA at tt out of a diode of eleven 3-fin instances, 1/19.7 of the fixed header, and the diode's voltage reaches ib_ring through 3.5 MOhm onto the 15 pF in crebs_vco. A start-up boost charges the filter within about 8 ns of en at tt, and a bypass around the 3.5 MOhm then lets the diode settle the 15 pF until about 105 ns after en (see the note Ring current after the start-up boost under mismatch). The units use the tuning device's flavour, so the tuning share of the ring current holds over corners (see vco-narrow-band-at-ss.md).

crebs_buf is a four-stage inverter chain that tapers by about three into 50 fF.

| Block | FinFET instances | Other elements |
|---|---|---|
| crebs_bias | 160 | 19 resistors, 3 capacitors |
| crebs_vco | 45 | 3 resistors, 2 capacitors |
| crebs_buf | 8 | none |

## Ports

| Port | Block | Meaning |
|---|---|---|
| en | crebs_bias | 1 enables both currents, which settle within 15 ns of en rising (ib_pump to 1%, slowest at ss) |
| ib_pump | crebs_bias | gate line of every pump unit, driven by the reference amplifier and pulled to vdd while en is low |
| ib_ring | crebs_bias, crebs_vco | the fixed header's gate voltage, driven through 3.5 MOhm and pulled to vdd while en is low |
| vtune | crebs_vco | tuning voltage, gate only |
| b3..b0 | crebs_vco | band code, 1 adds capacitance, code 0 is the fastest band |
| ck | crebs_vco | ring output at full swing, drives the prescaler and crebs_buf |
| out | crebs_buf | buffered clock into 50 fF |

## Band plan

The bank was sized from corner factors measured first. A plain three-stage lvt ring (2 n and 4 p fins, 1 fF per node) ran at 0.72 times its tt frequency at ss and 1.37 times at ff. The finished oscillator spreads less, because its frequency is set by its current: code 0 at mid window runs at 0.84 times tt at ss and 1.25 times at ff. A bank ratio of 2.5 to 2.7 (code 0 over code 15 at mid window) then places code 15 at the bottom of the lock window below 3.0 GHz at ff and code 0 at the top above 5.0 GHz at ss, each with about 20% margin.

The results below come from `python3 -m benches.vco --corner CORNER` on commit c6695d8 at tt and on commit af7f8a4 at ss and ff (schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| Code 15 at 0.3286 vdd, cover_low_ghz | 2.18 | 2.09 | 2.37 |
| Code 0 at 0.6714 vdd, cover_high_ghz | 7.43 | 6.08 | 9.35 |
| Slowest band at 0.20 V, f_low_ghz | 2.16 | 2.07 | 2.33 |
| Fastest band at 0.50 V, f_high_ghz | 7.59 | 6.25 | 9.39 |
| Least overlap of adjacent bands, overlap_pct | 56.8 | 52.3 | 54.3 |
| Fractional gain over the lock window, %/V | 95 to 106 | 73 to 79 | 104 to 122 |
| Code 0 with vtune at vdd, fmax_ghz | 8.04 | 6.49 | 10.07 |
| Ring and buffer power, band nearest 5 GHz, mW | 2.14 | 1.47 | 3.44 |
| Duty cycle of out from 3 to 5 GHz, % | 49.1 to 52.7 | 49.4 to 53.2 | 48.0 to 51.2 |
| CPU time of the band sweep, s | 160 | 195 | 225 |

At tt the band nearest 5 GHz at mid window is code 3, whose gain over the lock window is 4.9 GHz/V (3.8 GHz/V in code 1 at ss, 5.7 GHz/V in code 5 at ff). Note that the divider must count correctly up to fmax, which reaches 10.1 GHz at ff.

![tuning curves](../plots/tuning_curves.png)

## Coverage under mismatch

The vco bench repeats both ends of the band plan over the project's eight mismatch seeds, with a 15 mV sigma threshold shift on every FinFET instance of crebs_bias, crebs_vco and crebs_buf. Each seed runs code 15 at 0.3286 vdd and code 0 at 0.6714 vdd with ib_ring in three states:

- Start: ib_ring where the first search window finds it, 160 ns (40 reference cycles) after en rises. A run of the bias cell alone from en gives that level, and the ring is then run with ib_ring held there.
- Diode: ib_ring held at the diode's own level, read from the bias's operating point with en high.
- Settled: 3 ns from the bias's operating point with en high and the boost idle, where ib_ring sits once the header's gate leakage has lifted it through the filter. This is the state that the loop holds for the rest of its life.

cover_low_mc_ghz is the highest code 15 frequency and cover_high_mc_ghz the lowest code 0 frequency over the seeds and the three states. The same runs give start_error_pct and drift_pct, which the note Ring current after the start-up boost under mismatch describes. The results below come from `python3 -m benches.vco --corner CORNER` on commit c6695d8 at tt and on commit af7f8a4 at ss and ff (schematic).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Code 15 at 0.3286 vdd, nominal, cover_low_ghz | ≤ 3.0 GHz | 2.18 | 2.09 | 2.37 |
| Code 15 at 0.3286 vdd, highest over the seeds, cover_low_mc_ghz | ≤ 3.0 GHz | 2.34 | 2.22 | 2.55 |
| Code 0 at 0.6714 vdd, nominal, cover_high_ghz | ≥ 5.0 GHz | 7.43 | 6.08 | 9.35 |
| Code 0 at 0.6714 vdd, lowest over the seeds, cover_high_mc_ghz | ≥ 5.0 GHz | 6.96 | 5.73 | 8.78 |
| Spread of code 15 at the first window, sigma over the mean | | 6.4% | 5.0% | 6.8% |
| Spread of code 0 at the first window, sigma over the mean | | 3.7% | 3.2% | 3.8% |
| Seeds whose start run stopped at 20 ps steps, and of those at 10 ps | | 4 and 0 of 8 | 2 and 2 of 8 | 5 and 3 of 8 |
| CPU time of the seed runs, s | | 583 | 526 | 650 |
| CPU time of the whole bench, s | | 743 | 721 | 875 |

Both rows are met at every corner. The least margin at the bottom is 15.1% at ff, and at the top 14.6% at ss. Any change in the FinFET count of crebs_bias moves the seeds of the oscillator, because crebs_vco takes its seed draws after those of crebs_bias.

The CPU times were measured with other simulations loading the machine to about 14 on 8 cores, so they are above an idle machine's. In the same conditions the bench before the changes of the section Using the bench took 1659 CPU-s at tt, 911 of them in the seed runs (commit de0d454), and 962 CPU-s with the recorded bias but with 5 ps as the only fallback of the start run (commit 36aa30c).

Code 15 spreads further than code 0. That fits the split of the ring's current, because at the bottom of the window the fixed header carries most of it, and the header's gate comes from the diode and units of crebs_bias. The spread is about half that of the first cut of crebs_bias (12.1% and 5.9% at tt with the boost), because the diode, the units and the boost copies now average their offsets over 11 and 15 instances.

## Using the bench

The band sweep runs benches/decks/vco_ring.sp, the ring and buffer alone, once for each band code. Its ib_ring comes from a PWL source that benches/decks/vco_bias.sp records once a corner from the bias cell with the 15 pF, started as the old bench deck started it (en rising at 0.5 ns through 1 kOhm, uic), and thinned to 1 µV. The code does not change the bias, so one recording serves every code. The ring's header no longer pulls ib_ring through its gate, which moved the band frequencies at tt by up to 1.2e-4 of their value (code 15 with vtune at vdd) against the deck with the bias in it. Each code's run then steps vtune through 0.20 V, 0.3286 vdd, 0.50 vdd, 0.6714 vdd, 0.50 V and vdd, stops 10 ps after the last window, and the driver measures the frequency of ck, the supply power of the ring and buffer, and the duty cycle of out over the last 1.5 ns of each step. The ring and buffer have their own supply, so the bias and the fixtures are left out of the power.

At tt the printed figures moved as follows against the bench with the bias in the sweep (`python3 -m benches.vco --corner tt` on commits de0d454 and c6695d8, which printed the same figures as commit 36aa30c):

| Figure | Bias in the sweep | Recorded bias |
|---|---|---|
| f_low_ghz | 2.15897 | 2.15896 |
| f_high_ghz | 7.58448 | 7.58503 |
| overlap_pct | 56.8026 | 56.8447 |
| cover_low_ghz | 2.18493 | 2.18491 |
| cover_high_ghz | 7.43293 | 7.43328 |
| fmax_ghz | 8.03363 | 8.03503 |
| gain_min_pct_per_v | 94.6824 | 94.683 |
| gain_max_pct_per_v | 106.341 | 106.388 |
| power_5ghz_mw | 2.14039 | 2.14041 |
| cover_low_mc_ghz | 2.33632 | 2.33632 |
| cover_high_mc_ghz | 6.96303 | 6.96303 |
| start_error_pct | 0.162994 | 0.162483 |
| drift_pct | 0.736081 | 0.735575 |

The seed figures moved only through the start run's step, described below.

The mismatch seeds run in folders under run/cover, one a seed, made by `mismatch_folder` of benches/pump.py. The start level comes from benches/decks/vco_start.sp, the bias cell and the 15 pF from en to the end of the bias step. It takes 20 ps steps, with a comb of breakpoints that holds them to 5 ps for 1 ns from en's edge, and the bench runs it again at 10 ps and then 5 ps if it stops on a time step too small, which en's edge still causes for some seeds. The settled runs use benches/decks/vco_settled.sp, which holds en high and solves the operating point with the ring held lopsided by its .ic lines, and measure from 1 to 3 ns. The diode and start states use the same deck with ib_ring forced through 1 Ohm, and the operating point's search starts from the forced level, without which seed 6 found no operating point at ff for code 0. The 2 ns window still holds three rising edges of a band that mismatch has slowed to 1.5 GHz.

Other benches can take their presets from two functions in benches/vco.py, which run benches/decks/vco.sp with the bias in it:

- `ring_frequency(folder, corner, code, vtune)` returns the frequency of ck in Hz from an 8 ns run.
- `find_code(folder, corner, target_hz, vtune)` returns the code nearest the target, searched MSB first like the band search.

Run `python3 -m benches.vco --plot` to regenerate doc/plots/tuning_curves.png at the chosen corner.

## Cautions

- Start any transient that holds the ring from a lopsided `.ic`, either with `uic` or through the operating point as vco_settled.sp does (see the note Operating point of the ring).
- The diode and the fixed-current units average mismatch over eleven and fifteen instances. Under mismatch, code 15 at the bottom of the lock window spreads by 5% to 6.4% (sigma over the mean) and code 0 at the top by 3.2% to 3.7% at tt and ss (see Coverage under mismatch). A design change that widens that spread must be checked on the seeds, not on the nominal rows.
- The time step is capped at 3 ps. Code 0 at tt differs by 0.06% from a 1 ps run.
