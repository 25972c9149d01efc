# Oscillator and band plan

## Design

crebs_vco is a three-stage ring whose stages share one supply node (vp), so that the ring runs as a current-controlled oscillator. Two degenerated PMOS headers feed vp. The fixed header (Nhead) takes its gate from ib_ring, a filtered voltage from the bias cell. The tuning header (Ntunehead) mirrors one to one the current of an NMOS whose gate is vtune (Ntune), so vtune adds to the ring current, and it drives only a gate (no DC current). vp is decoupled by 0.5 pF. The current path is designed for its noise, as described in the note on the ring's current noise.

Every ring node carries fixed slvt PMOS gate capacitance and a binary bank of slvt PMOS gate capacitors. The bank devices have their source and drain on a bank line, which an inverter pair drives to vdd when its bit is 1 (the channel inverts over the whole ring swing, which adds capacitance) or to vss when the bit is 0 (only overlap capacitance remains). The first squarer stage runs from vp with the ring's own p to n ratio, so it switches where the ring does, and the second stage restores full swing at ck.

crebs_bias makes a current and a voltage from a resistor divider at vdd/2. Both follow the divider directly, so the cell has no zero-current state.

- ib_pump: an amplifier holds vdd/2 across a 35 kOhm resistor ({35k*rscale}), so the pump reference is vdd/(2R), 10 uA at tt, and Icp·R is constant.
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
| ib_pump | crebs_bias | sinks 10 uA at tt (8.5 uA at ss, 13.6 uA at ff) out of the pump's PMOS diode |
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
| Wall time of the bench, minutes | 7 | 7 | 7 |

At tt the band nearest 5 GHz at mid window is code 3, whose gain over the lock window is 4.9 GHz/V (3.8 GHz/V in code 1 at ss, 5.7 GHz/V in code 5 at ff). Note that the divider must count correctly up to fmax, which reaches 10.1 GHz at ff.

![tuning curves](../plots/tuning_curves.png)

## Using the bench

The deck benches/decks/vco.sp runs one band code. It starts the bias from en, then steps vtune through 0.20 V, 0.3286 vdd, 0.50 vdd, 0.6714 vdd, 0.50 V and vdd, and the driver measures the frequency of ck, the supply power of the ring and buffer, and the duty cycle of out over the last 1.5 ns of each step. The ring and buffer have their own supply, so the bias and the fixtures are left out of the power.

Other benches can take their presets from two functions in benches/vco.py:

- `ring_frequency(folder, corner, code, vtune)` returns the frequency of ck in Hz from an 8 ns run.
- `find_code(folder, corner, target_hz, vtune)` returns the code nearest the target, searched MSB first like the band search.

Run `python3 -m benches.vco --plot` to regenerate doc/plots/tuning_curves.png at the chosen corner.

## Cautions

- Start any transient that holds the ring with `uic` and a lopsided `.ic` (see vco-operating-point.md).
- The diode and the fixed-current units average mismatch over only five or six instances. With a 15 mV sigma threshold offset per instance, an estimate from their gm/I gives about 15% sigma in the ring current and 10% in frequency. The band search absorbs it, and the band plan keeps about 20% margin at the ends of the lock window, but the vco bench runs no mismatch.
- The time step is capped at 3 ps. Code 0 at tt differs by 0.06% from a 1 ps run.
