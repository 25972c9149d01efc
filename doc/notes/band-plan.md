# Oscillator and band plan

## Design

crebs_vco is a three-stage ring whose stages share one PMOS header, so that the ring runs as a current-controlled oscillator. The header mirrors 50 times the current of a diode (ib_ring) inside the block. The bias cell sinks a fixed current out of that diode, and an NMOS whose gate is vtune (Ntune) sinks a second, tuning current from the same node. vtune therefore scales the whole ring current, and it drives only a gate (about 1 fF, no DC current). The ring supply (vp) is decoupled by 0.5 pF.

Every ring node carries fixed slvt PMOS gate capacitance and a binary bank of slvt PMOS gate capacitors. The bank devices have their source and drain on a bank line, which an inverter pair drives to vdd when its bit is 1 (the channel inverts over the whole ring swing, which adds capacitance) or to vss when the bit is 0 (only overlap capacitance remains). The first squarer stage runs from vp with the ring's own p to n ratio, so it switches where the ring does, and the second stage restores full swing at ck.

crebs_bias makes two currents from a resistor divider at vdd/2. Every current follows the divider directly, so the cell has no zero-current state and needs no start-up device.

- ib_pump: an amplifier holds vdd/2 across a 35 kOhm resistor ({35k*rscale}), so the pump reference is vdd/(2R), 10 uA at tt, and Icp·R is constant.
- ib_ring: five one-fin slvt NMOS units with their gates at vdd/2 sink about 37 uA at tt. They use the tuning device's flavour, so the tuning share of the ring current holds over corners (see vco-narrow-band-at-ss.md).

crebs_buf is a four-stage inverter chain that tapers by about three into 50 fF.

| Block | FinFET instances | Other elements |
|---|---|---|
| crebs_bias | 22 | 3 resistors, 1 capacitor |
| crebs_vco | 52 | 1 capacitor |
| crebs_buf | 8 | none |

## Ports

| Port | Block | Meaning |
|---|---|---|
| en | crebs_bias | 1 enables both currents, which settle within 15 ns of en rising (ib_pump to 1%, slowest at ss) |
| ib_pump | crebs_bias | sinks 10 uA at tt (8.5 uA at ss, 13.6 uA at ff) out of the pump's PMOS diode |
| ib_ring | crebs_bias, crebs_vco | sinks the ring's fixed current out of the diode in crebs_vco |
| vtune | crebs_vco | tuning voltage, gate only |
| b3..b0 | crebs_vco | band code, 1 adds capacitance, code 0 is the fastest band |
| ck | crebs_vco | ring output at full swing, drives the prescaler and crebs_buf |
| out | crebs_buf | buffered clock into 50 fF |

## Band plan

The bank was sized from corner factors measured first. A plain three-stage lvt ring (2 n and 4 p fins, 1 fF per node) ran at 0.72 times its tt frequency at ss and 1.37 times at ff. The finished oscillator spreads less, because its frequency is set by its current: code 0 at mid window runs at 0.84 times tt at ss and 1.25 times at ff. A bank ratio of 2.5 to 2.7 (code 0 over code 15 at mid window) then places code 15 at the bottom of the lock window below 3.0 GHz at ff and code 0 at the top above 5.0 GHz at ss, each with about 20% margin.

The results below come from `python3 -m benches.vco --corner CORNER` (schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| Code 15 at 0.3286 vdd, cover_low_ghz | 2.18 | 2.06 | 2.42 |
| Code 0 at 0.6714 vdd, cover_high_ghz | 7.39 | 6.08 | 9.28 |
| Slowest band at 0.20 V, f_low_ghz | 2.15 | 2.04 | 2.38 |
| Fastest band at 0.50 V, f_high_ghz | 7.60 | 6.35 | 9.33 |
| Least overlap of adjacent bands, overlap_pct | 57.6 | 57.9 | 50.5 |
| Fractional gain at mid window, %/V | 93 to 104 | 79 to 86 | 95 to 111 |
| Code 0 with vtune at vdd, fmax_ghz | 8.62 | 6.99 | 10.72 |
| Ring and buffer power, band nearest 5 GHz, mW | 1.84 | 1.28 | 2.92 |
| Duty cycle of out from 3 to 5 GHz, % | 48.4 to 52.8 | 48.7 to 53.5 | 47.3 to 51.2 |
| CPU time of the bench, minutes | 3.7 | 3.6 | 4.4 |

At tt the band nearest 5 GHz at mid window is code 3, whose gain over the lock window is 4.8 GHz/V. Every band is at least 26% wide over the tuning window at every corner. Note that the divider must count correctly up to fmax, which reaches 10.7 GHz at ff.

![tuning curves](../plots/tuning_curves.png)

## Using the bench

The deck benches/decks/vco.sp runs one band code. It starts the bias from en, then steps vtune through 0.20 V, 0.3286 vdd, 0.50 vdd, 0.6714 vdd, 0.50 V and vdd, and the driver measures the frequency of ck, the supply power of the ring and buffer, and the duty cycle of out over the last 1.5 ns of each step. The ring and buffer have their own supply, so the bias and the fixtures are left out of the power.

Other benches can take their presets from two functions in benches/vco.py:

- `ring_frequency(folder, corner, code, vtune)` returns the frequency of ck in Hz from an 8 ns run.
- `find_code(folder, corner, target_hz, vtune)` returns the code nearest the target, searched MSB first like the band search.

Run `python3 -m benches.vco --plot` to regenerate doc/plots/tuning_curves.png at the chosen corner.

## Cautions

- Start any transient that holds the ring with `uic` and a lopsided `.ic` (see vco-operating-point.md).
- The header, the diode and the fixed-current units average mismatch over only four to six instances. With a 15 mV sigma threshold offset per instance, an estimate from their gm/I gives about 15% sigma in the ring current and 10% in frequency. The band search absorbs it, and the band plan keeps about 20% margin at the ends of the lock window, but the vco bench runs no mismatch.
- The time step is capped at 3 ps. Code 0 at tt differs by 0.06% from a 1 ps run.
