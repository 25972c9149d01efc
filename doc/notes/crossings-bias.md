# Bias cell at the crossings

Four rows of `make crossings` on commit 8a96a0d involve crebs_bias and the filter that it drives on the ring's fixed header. This note gives the cause found for each, the mend where one was made, and every design attempt. All runs are of the schematic. You can repeat a run at a crossing by hand with the environment of the Makefile's crossing rule, for example:

```
env SIGNOFF_CORNER=ss_passives SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=125 \
    SIGNOFF_RSCALE=0.8 SIGNOFF_CSCALE=0.8 python3 -m benches.ringnoise --folder build/x/ss_passives/ringnoise
```

| Row | Crossing | State | Best figure |
|---|---|---|---|
| crossing-ff_passives-vco | ff, 0.735 V, -40 °C, rscale = cscale = 1.2 | two bench mends tried and taken out; mended by the oscillator bench's repeat with en preset (doc/crossings.md, run of e8ea428) | every row met |
| crossing-ss_cold-pump | ss, 0.665 V, -40 °C, rscale = cscale = 1.2 | cause found in crebs_pfd; one design attempt (slvt detector) runs through but is not landed | stopped |
| crossing-ss_passives-ringnoise | ss, 0.665 V, 125 °C, rscale = cscale = 0.8 | three design attempts, missed | best 12.09 ppb/√Hz against 12 |
| crossing-ss_passives-bias_start | same crossing | not examined | 0.527% against 0.5% (commit 8a96a0d) |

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

### State

The fault lies in crebs_pfd, whose fix (slvt devices in the gates that hold such nodes, as the hold divider took) moves its reset width and the flag's 150 ps timer, so it was not made in the bias cell's work. The row stays listed. Setting `rshunt=1e10` in the flag deck would hide a stiff node of the circuit and was not done.

### Attempt 1: slvt devices in the detector

Every lvt device of crebs_pfd (17 nmos and 17 pmos) was changed to slvt, on a scratch copy of commit 6633011. The pump bench without its mismatch seeds (`python3 -m benches.pump --no-mismatch`, schematic, one core each) then ran through at slow and cold, with lk_errors 0, icp 33.57 µA, pump_match 1.14% and a reset width of 58.1 ps (301 CPU-s). At tt, ss and ff the same bench gave lk_errors 0 and the pump_match of the CI run of commit 00cbf63 (0.42, 1.01 and 0.28%), but the reset width fell from 61.1, 84.4 and 46.0 ps to 52.4, 70.6 and 40.9 ps. A shorter reset moves the spur bench, run B's charge rows and the model's detector fit, so the change needs a whole CI run before it can land. None was left in the time available, so the change was taken out and the row stays listed. This attempt is the first candidate for the next one: run the pump bench with its seeds, the spur bench and the loop bench at tt, ss and ff on it, and the pump bench at every crossing, since the flag's timer moves with the inverter that reads it.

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

bias_start_error was 0.527% against 0.5% in the crossings run on commit 8a96a0d, with bias_drift 1.33% there. The bypass of the filter opens on a 160 kΩ, 1 pF timer, whose delay falls to about 0.64 of its tt value with fast passives, while at the ss corner it grows to 1.44 of it. The diode then has less time to settle the filter's capacitor through the bypass before the filter holds ib_ring for the first search window. This is the likely cause, but it was not checked with a run, and no design attempt was made.
