# Ring current noise

The ring's first current path gave 340, 393 and 263 ppb/√Hz at tt, ss and ff (ringnoise bench in the CI run of commit 9e06e89, schematic) against the 12 ppb/√Hz row. The current path described here replaced it, and its figures are below.

## Design

The ring runs as a current-controlled oscillator, so every fractional noise of its current is fractional frequency noise. The current path (bias cell, diode, headers and tuning device) must hold that noise to 12 ppb/√Hz from 1 to 125 MHz, which is its share of the jitter budget in the architecture (Blocks). The ring now takes its current from two headers into its supply node vp, each designed for that figure:

- The fixed header (Nhead, 649 fins) takes its gate from ib_ring. The bias cell makes that voltage with a diode (Ndiode, 11 fins, 1/59 of the header) fed by five slvt units at half the supply, and passes it through a 3.5 MΩ resistor (rfilt) onto 15 pF (cfilt, next to the header). The filter's corner is 3 kHz, so the diode, the units and their divider are attenuated about 330 times at 1 MHz, and what is left there is the resistor's own noise.
- The tuning path mirrors the tuning device's current one to one (Ntunediode and Ntunehead, 300 fins each). It stays wide: an AC run from vtune to the held header current at tt found no pole below 6 GHz at 0.2, 0.35 or 0.5 V.
- Both headers and the tuning diode have source resistors (20 kΩ a fin for the fixed header and diode, 10 kΩ a fin for the tuning pair), which lower gm/I within the headroom that vp leaves at ss. The tuning devices are 84 nm long for flicker.

The units keep the tuning device's flavour, so the band plan's corner behaviour holds (see the note on narrow bands at the slow corner). Ntune is 90 fins of 84 nm, which gives about the same current against vtune as the old one-fin device did through the old mirror of 50.

A filter this slow would take tens of microseconds to settle from en, so the bias cell boosts the diode for the first 13 ns (21 ns at ss). A copy of the diode and its units 200 times larger, switched on by a start pulse, drives ib_ring through a transmission gate while a second divider holds the units' gate. Because the copy has the diode's density, ib_ring ends at the diode's voltage, and the gate opens before the copy turns off.

| Port | Block | Meaning |
|---|---|---|
| ib_ring | crebs_bias, crebs_vco | the fixed header's gate voltage, driven by the bias cell through rfilt and pulled to vdd while en is low |
| ib_pump | crebs_bias | unchanged: 10 uA at tt out of the pump's diode |

Note that ib_ring now carries a voltage, where it used to carry a current into a diode in crebs_vco. Decks that hold crebs_bias without the ring (the pump bench, the model's pump fit and run A's stand-in) load ib_ring with 15 pF to vdd, as crebs_vco does. A current-sink stand-in for crebs_bias must not drive the transistor crebs_vco. A transient that starts with uic and en already high gets no start pulse, so the loop bench presets ib_ring from an operating point of the bias cell, the pump and the ring (see the note on the loop start with the ring's gate filter).

## Thermal floor

A source of current I whose noise is 4kT·γ·gm has the fractional density √(4kT·γ(gm/I)/I). The 12 ppb/√Hz row asks γ(gm/I) ≤ 21 /V in total at 2.37 mA and 25 C, and ≤ 11 /V at ss (1.70 mA, 125 C). The header rows come from scratch .noise runs of one PMOS with 0.25 V across it, and the other rows follow from the formula.

| Source | Current | γ·gm/I | Fractional noise |
|---|---|---|---|
| Header in weak inversion (old, 1 µA a fin), shot noise 2qI | 2.35 mA | 19 /V | 11.7 ppb |
| Degenerated header, 0.25 V headroom at ss, best found | 2.35 mA | 5.3 to 6 /V | 6.2 ppb |
| Ideal degenerated reference, 0.3 V across its resistor | 40 µA | 3.3 /V | 37 ppb |
| Diode that mirrors it (gm/I about 10) | 40 µA | 10 /V | 64 ppb |
| Tuning transconductor at the diode level, fractional gain 1.4 /V, mirrored 50 times | 2.35 mA | 70 /V | 22 ppb |
| The same, mirrored one to one | 2.35 mA | 1.4 /V | 3.1 ppb |

The header alone needs a quarter to a half of the budget, so nothing can be mirrored up from a small current: a reference at 40 µA and its diode stay near 75 ppb however well the reference is degenerated, because a mirror keeps the fraction. The fixed path must therefore be filtered, and the tuning path must run at the ring's own current level. The fractional gain of the current (1.4 /V at mid window in the old path, 1.8 /V in the new one, from AC runs) is set by the band plan, so the tuning device's noise can only be cut by its mirror ratio.

The filter's resistor sets the floor at 1 MHz. Its noise current √(4kT/R) flows into the capacitor, and the fixed header turns gate voltage into current at about 12 mS at tt. For 4 ppb at 1 MHz the gate may carry 0.8 nV/√Hz, which needs C ≥ 14 pF at R = 3.5 MΩ. The header's gate leakage (0.4 nA at tt and 0.9 nA at ss, with the transmission gate's) flows through R, so R stays near a few megohms.

## Results

The old path gave 340 ppb/√Hz at 1 MHz and 336 ppb/√Hz at 10 MHz at tt (scratch .noise, band 3, schematic). The two 200 kΩ resistors of its divider gave 232 and 224 ppb, the six diodes 63 ppb, the five units 48 ppb, Ntune 22 ppb and the header 9 ppb.

The figures below come from `python3 -m benches.ringnoise --corner CORNER` (schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| Band nearest 5 GHz at mid window, code | 3 | 1 | 5 |
| Ring frequency at that band, GHz | 4.92 | 5.08 | 4.90 |
| vp of the running ring, V | 0.4449 | 0.4193 | 0.4754 |
| Header current, current_ua | 2364 | 1698 | 3673 |
| Worst from 1 to 125 MHz, current_noise_ppb | 9.25 | 11.23 | 7.72 |
| At 1 MHz, ppb/√Hz | 9.25 | 11.23 | 7.72 |
| At 10 MHz, ppb/√Hz | 7.88 | 10.17 | 5.76 |
| At 100 MHz, ppb/√Hz | 7.82 | 10.11 | 5.70 |
| CPU time of the bench, seconds | 40 | 37 | 34 |

The worst point is 1 MHz at every corner, where flicker and the filter's residue add to the white floor. At 1 MHz the parts are (scratch .noise with the bench's operating points):

| Part | tt | ss | ff |
|---|---|---|---|
| Fixed header and its resistor | 6.25 | 8.13 | 4.45 |
| Tuning device, diode, header and resistors | 5.61 | 6.81 | 4.31 |
| rfilt and the transmission gate | 3.85 | 3.28 | 4.58 |
| Held ring stages (bench) | 0.25 | 1.68 | 0.03 |

## Start-up and enable

In the oscillator bench's deck (code 0, from uic, en rising at 0.5 ns), ib_ring came within 0.3 mV of its final value by 6.5 ns at tt and ff and within 1.1 mV at ss, and within 0.1 mV by 8 ns at every corner. The boost draws 6.4 mA from the bias cell's supply while the start pulse is high. Once started, the bias cell draws 66 µA at tt (46 µW against the architecture's 40 µW), 32 µA of it in the diode that used to sit on the ring's supply.

After the start pulse, the header's gate leakage lifts ib_ring above the diode by 1.4 mV at tt, 3.7 mV at ss and 0.4 mV at ff, through rfilt with a time constant of about 50 µs. The settled fixed current is then 0.9% (tt), 2.2% (ss) and 0.25% (ff) below the value that the benches see in their first microsecond (scratch operating points). The loop tracks this drift, and the band plan keeps far more margin.

With en low, a one-fin sram device pulls ib_ring to vdd. It is weak, to keep its leakage off the filter, so the fixed header takes about 0.5 µs to turn off (ib_ring reached 0.56 V 280 ns after en fell, tt). The tuning path follows vtune, as before.

## Band plan

The results below come from `python3 -m benches.vco --corner CORNER` (schematic); the plot is `python3 -m benches.vco --plot --corner tt`.

| Figure | tt | ss | ff |
|---|---|---|---|
| Slowest band at 0.20 V, f_low_ghz | 2.16 | 2.06 | 2.33 |
| Fastest band at 0.50 V, f_high_ghz | 7.58 | 6.25 | 9.38 |
| Least overlap of adjacent bands, overlap_pct | 56.8 | 52.5 | 54.2 |
| Code 15 at 0.3286 vdd, cover_low_ghz | 2.18 | 2.09 | 2.36 |
| Code 0 at 0.6714 vdd, cover_high_ghz | 7.42 | 6.08 | 9.34 |
| Code 0 with vtune at vdd, fmax_ghz | 8.03 | 6.48 | 10.06 |
| Fractional gain at mid window, %/V | 94 to 106 | 73 to 79 | 105 to 122 |
| Ring and buffer power, band nearest 5 GHz, mW | 2.14 | 1.48 | 3.43 |
| CPU time of the bench, minutes | 6.2 | 6.2 | 6.4 |

Every row keeps the band plan's margins. The ring and buffer draw 0.3 mW more than before at tt, which is the tuning diode's current. The bands are narrower at ss than before (overlap 52.5% against 57.9%, fractional gain 73 to 79 %/V against 79 to 86), and the highest frequency fell at every corner. The bench took 6.2 to 6.4 CPU-minutes a corner, against 3.6 to 4.4 in the note on the oscillator and band plan, on a machine shared with other runs.


## Using the bench

`python3 -m benches.ringnoise --corner CORNER` first finds the band nearest 5 GHz at vtune = vdd/2, MSB first as the band search does, from 10 ns runs of the running ring (benches/decks/ringnoise_op.sp). It takes vp's mean over 6 to 10 ns of the chosen band, then holds vp there with a DC source, holds the ring's nodes at vdd so that the stages' p devices are off, and reads the source's output noise current from a .noise run (benches/decks/ringnoise.sp, 20 points a decade from 100 kHz to 1 GHz). The worst density from 1 to 125 MHz, band edges included by log interpolation, over the DC current is `current_noise_ppb`. `--code` holds a given band instead of searching.

The bench fails on a missing or garbled spectrum, a held current that does not match the running ring's supply current, or a failed run. Note that KLU breaks .noise, so the runner never sets it, and that the noise deck needs `rshunt=1e11` at ff (see the note on the start-up network of the ring's fixed current).

## Cautions

- The held ring stages still leak into the held source, most at 125 C (1.7 ppb/√Hz at ss), so the figure is slightly pessimistic.
- The bench runs no mismatch. The boost copies the diode at 200 times its size, and a mismatch between them leaves ib_ring off its settled value after the start pulse, to be corrected by rfilt over about 50 µs.
- The jitter that this noise gives is estimated by the model bench from the impulse sensitivity function, not here.
