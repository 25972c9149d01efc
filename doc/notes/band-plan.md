# Oscillator and band plan

## Design

crebs_vco is a three-stage ring whose stages share one supply node (vp), so that the ring runs as a current-controlled oscillator. Two degenerated PMOS headers feed vp. The fixed header (Nhead) takes its gate from ib_ring, a filtered voltage from the bias cell. The tuning header (Ntunehead) mirrors one to one the current of an NMOS whose gate is vtune (Ntune), so vtune adds to the ring current, and it drives only a gate (no DC current). vp is decoupled by 0.5 pF. The current path is designed for its noise, as described in the note on the ring's current noise.

Every ring node carries fixed slvt PMOS gate capacitance and a binary bank of slvt PMOS gate capacitors. The bank devices have their source and drain on a bank line, which an inverter pair drives to vdd when its bit is 1 (the channel inverts over the whole ring swing, which adds capacitance) or to vss when the bit is 0 (only overlap capacitance remains). The first squarer stage runs from vp with the ring's own p to n ratio, so it switches where the ring does, and the second stage restores full swing at ck.

crebs_bias makes a current and a voltage from a resistor divider at vdd/2. Both follow the divider directly, so the cell has no zero-current state.

- ib_pump: an amplifier holds the drain of sixteen degenerated pump units at vdd/2 across a resistor, and its output is the gate line of every pump unit, so the pump reference is vdd/(2R) and Icp·R is constant. The note Pump reference amplifier describes it.
- ib_ring: five one-fin slvt NMOS units with their gates at vdd/2 sink about 32 uA at tt out of a diode of 11 fins, 1/59 of the fixed header, and the diode's voltage reaches ib_ring through 3.5 MOhm onto the 15 pF in crebs_vco. A start-up boost charges the filter within about 13 ns of en. The units use the tuning device's flavour, so the tuning share of the ring current holds over corners (see vco-narrow-band-at-ss.md).

crebs_buf is a four-stage inverter chain that tapers by about three into 50 fF.

| Block | FinFET instances | Other elements |
|---|---|---|
| crebs_bias | 59 | 15 resistors, 2 capacitors |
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

The results below come from `signoff sim signoff/crebs.toml vco --corner CORNER` on the revised current path (schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| Code 15 at 0.3286 vdd, cover_low_ghz | 2.18 | 2.09 | 2.36 |
| Code 0 at 0.6714 vdd, cover_high_ghz | 7.42 | 6.08 | 9.34 |
| Slowest band at 0.20 V, f_low_ghz | 2.16 | 2.06 | 2.33 |
| Fastest band at 0.50 V, f_high_ghz | 7.58 | 6.25 | 9.38 |
| Least overlap of adjacent bands, overlap_pct | 56.8 | 52.5 | 54.2 |
| Fractional gain at mid window, %/V | 94 to 106 | 73 to 79 | 105 to 122 |
| Code 0 with vtune at vdd, fmax_ghz | 8.03 | 6.48 | 10.06 |
| Ring and buffer power, band nearest 5 GHz, mW | 2.14 | 1.48 | 3.43 |
| Duty cycle of out from 3 to 5 GHz, % | 49.1 to 52.7 | 49.4 to 53.3 | 47.9 to 51.2 |
| Wall time of the bench without the mismatch seeds, minutes | 7 | 7 | 7 |

At tt the band nearest 5 GHz at mid window is code 3, whose gain over the lock window is 4.9 GHz/V (3.8 GHz/V in code 1 at ss, 5.7 GHz/V in code 5 at ff). Note that the divider must count correctly up to fmax, which reaches 10.1 GHz at ff.

![tuning curves](../plots/tuning_curves.png)

## Coverage under mismatch

The vco bench repeats both ends of the band plan over the project's eight mismatch seeds, with a 15 mV sigma threshold shift on every FinFET instance of crebs_bias, crebs_vco and crebs_buf. Each seed runs code 15 at 0.3286 vdd and code 0 at 0.6714 vdd with the bias in two states:

- With the boost: 8 ns after en rises, while the start-up boost holds ib_ring at the level of its 200-times copies of the diode and units. The band search and the trim run close to this state, because the 3.5 MOhm filter with its 15 pF moves ib_ring on from there with a time constant of about 50 µs.
- Settled: 3 ns from the bias's operating point with en high and the boost idle, where ib_ring sits once the filter has settled. This is the state that the loop holds for the rest of its life.

cover_low_mc_ghz is the highest code 15 frequency and cover_high_mc_ghz the lowest code 0 frequency over the seeds and both states. The results below come from `signoff sim signoff/crebs.toml vco --corner CORNER` (schematic).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Code 15 at 0.3286 vdd, nominal, cover_low_ghz | ≤ 3.0 GHz | 2.18 | 2.09 | 2.36 |
| Code 15 at 0.3286 vdd, highest over the seeds, cover_low_mc_ghz | ≤ 3.0 GHz | 2.55 | 2.33 | 2.81 |
| Code 0 at 0.6714 vdd, nominal, cover_high_ghz | ≥ 5.0 GHz | 7.42 | 6.08 | 9.34 |
| Code 0 at 0.6714 vdd, lowest over the seeds, cover_high_mc_ghz | ≥ 5.0 GHz | 6.58 | 5.54 | 8.22 |
| Code 15, highest settled value over the seeds, GHz | | 2.30 | 2.15 | 2.50 |
| Code 0, lowest settled value over the seeds, GHz | | 6.60 | 5.58 | 8.25 |
| Spread of code 15 with the boost, sigma over the mean | | 12.1% | 8.7% | 13.1% |
| Spread of code 0 with the boost, sigma over the mean | | 5.9% | 4.6% | 6.1% |
| CPU time of the seed runs, s | | 278 | 203 | 277 |
| CPU time of the whole bench, s | | 746 | 715 | 755 |

Both rows are met at every corner. The least margin is 6.4% at ff, where seed 3 runs code 15 at 2.81 GHz with the boost, and 10.8% at ss, where seed 1 runs code 0 at 5.54 GHz with the boost. Seed 3 sets the bottom and seed 1 the top at every corner, both with the boost. These runs used crebs_bias with the degenerated pump reference. An earlier set on a revision of crebs_bias that was still being changed gave 2.62, 2.39 and 2.88 GHz for cover_low_mc_ghz and 6.24, 5.33 and 7.74 GHz for cover_high_mc_ghz, most likely because crebs_vco takes its seed draws after those of crebs_bias, whose pump reference grew from 104 to 113 FinFETs in between. Any change in the FinFET count of crebs_bias moves the seeds of the oscillator.

The CPU times were measured on a machine shared with other simulations, where the sweep alone took 42% to 64% longer than in the CI run of the same bench (13% to 21% longer in the earlier set, whose seed runs took 188 to 234 s). Scaled by the same factor, the seed runs would take about 2 to 3.3 CPU-minutes a corner in CI.

Code 15 spreads further than code 0. That fits the split of the ring's current, because at the bottom of the window the fixed header carries most of it, and the header's gate comes from the diode and five one-fin units of crebs_bias. The spread is wider than the 10% in frequency that an estimate from gm/I gave for those devices alone, because the rule puts the whole 15 mV on each single wide instance as well (Nhead, Ntune, Ntunediode, Ntunehead and the boost copies).

The two states of one seed differ by up to 18.5% in code 15 at ff (seed 1, 1.81 GHz with the boost and 2.14 GHz settled), because the boost copies and the diode each carry their own offset. The loop must follow that drift after lock, as the note Ring current after the start-up boost under mismatch describes.

## Using the bench

The deck benches/decks/vco.sp runs one band code. It starts the bias from en, then steps vtune through 0.20 V, 0.3286 vdd, 0.50 vdd, 0.6714 vdd, 0.50 V and vdd, and the driver measures the frequency of ck, the supply power of the ring and buffer, and the duty cycle of out over the last 1.5 ns of each step. The ring and buffer have their own supply, so the bias and the fixtures are left out of the power.

The mismatch seeds run in folders under run/cover, one a seed, made by `mismatch_folder` of benches/pump.py. The runs with the boost use benches/decks/vco.sp with vtune held at one level from the start and measure the last 2 ns before 8 ns. The settled runs use benches/decks/vco_settled.sp, which holds en high and solves the operating point with the ring held lopsided by its .ic lines, and measure from 1 to 3 ns. The 2 ns window still holds three rising edges of a band that mismatch has slowed to 1.5 GHz. In scratch runs at ff (seed 3, both ends) a settled run agreed within 0.003% with one twice as long.

Other benches can take their presets from two functions in benches/vco.py:

- `ring_frequency(folder, corner, code, vtune)` returns the frequency of ck in Hz from an 8 ns run.
- `find_code(folder, corner, target_hz, vtune)` returns the code nearest the target, searched MSB first like the band search.

Run `python3 -m benches.vco --plot` to regenerate doc/plots/tuning_curves.png at the chosen corner.

## Cautions

- Start any transient that holds the ring from a lopsided `.ic`, either with `uic` or through the operating point as vco_settled.sp does (see the note Operating point of the ring).
- The diode and the fixed-current units average mismatch over only five or six instances. Under mismatch, code 15 at the bottom of the lock window spreads by 9% to 13% (sigma over the mean) and code 0 at the top by 5% to 6%, which leaves 6.4% of margin at ff and 10.8% at ss over the eight seeds (see Coverage under mismatch). A design change that widens that spread must be checked on the seeds, not on the nominal rows.
- The time step is capped at 3 ps. Code 0 at tt differs by 0.06% from a 1 ps run.
