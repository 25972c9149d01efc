# Pump current under mismatch

## What was found

The pump bench applies a 15 mV sigma threshold shift (delvtrand) to every FinFET of the bias cell, the detector and the pump, over eight fixed seeds, and reads the steady currents at code 33 (benches/decks/pump_dc.sp through benches/pump.py, schematic). The spread is far above the 5% that the trim budget allows, and the up and down currents of one seed differ by far more than the nominal 2%.

| Corner | sigma(Icp) over 8 seeds | Worst up/down mismatch of a seed |
|---|---|---|
| tt | 26.6% | 28.5% |
| ss | 21.9% | 29.2% |
| ff | 30.4% | 32.9% |

Those figures come from the bias cell before the ring's current path was revised. With the revised bias cell, `signoff sim signoff/crebs.toml pump --corner CORNER` gave sigma(Icp) 14.6%, 12.6% and 16.4% and a worst seed mismatch of 26.8%, 27.5% and 30.6% at tt, ss and ff. The pump itself is unchanged, and why sigma(Icp) fell has not been examined. Both figures are still far above the budget.

## Cause

At 1.25 uA a fin the unit devices run in weak to moderate inversion. A DC sweep of single one-fin devices (tt, schematic) gave gm/Id of about 22 /V for the 42 nm units, so 15 mV moves a unit's current by about 33%. Averaging over 33 units leaves 5.7% from the DAC alone. The reference diode and each replica half hold only eight units, because the reference current is 10 uA, and they add about 12% each. The replica loop corrects the systematic difference between the up and down paths but not the random one between the two DACs and the two replica halves. These terms give about 18% for the up/down mismatch, close to what the seeds show, and the bias cell adds to sigma(Icp).

## Ideas before the revision

Two other changes were expected to help, and neither has been simulated:

- Close the replica amplifier on the dump node, so that the two main DACs balance each other while the pump is idle. This removes the DAC and replica terms from the up/down mismatch but changes the steady-current measurement, which would then have to be made with the detector running.
- Use 32 units in each replica half and four one-fin instances on each side of the amplifier pairs, at the cost of 30 uA and about 60 FinFETs.

Note that no device size at this current density and headroom brings one 33-unit DAC below 5%, so sigma(Icp) under 5% also needs a lower gm/Id than a one-fin 1.25 uA unit allows.

## Degenerated pump

The pump in circuits/ is now the degenerated revision. Each group of current devices gets one source resistor scaled to the group (60 kOhm for a PMOS unit and 80 kOhm for an NMOS unit, divided by the units in the group), so 75 to 100 mV drops across it and a unit's sensitivity to its threshold falls about threefold. The resistors carry no mismatch, and ratio-matched degeneration keeps every current ratio independent of the resistor spread. The pump reference in crebs_bias is the drain of sixteen degenerated pump units (the stack) held at half the supply across rpump by an amplifier with sixteen one-fin inputs a side, whose output is the gate line ib_pump of every pump unit, so the reference passes through no mirror (see the note on the pump reference amplifier). The replica halves have sixteen units each, and the replica amplifier is built of grouped, degenerated units (see the note on the pump replica loop).

The pump bench (`python3 -m benches.pump --corner CORNER`, eight seeds, 15 mV on every FinFET of the bias cell, detector and pump, schematic) gave these figures. Every row was run with the detector's inverted outputs matched to its direct ones (see the note on the charge offset of the pump in run B).

| Corner | icp_ua | match_pct | lk_errors | icp_sigma_pct | seed_match_pct |
|---|---|---|---|---|---|
| tt | 42.42 | 0.42 | 0 | 3.01 | 9.07 |
| ss | 32.61 | 1.01 | 0 | 3.11 | 9.88 |
| ff | 56.21 | 0.28 | 0 | 3.04 | 9.62 |

The price is headroom. At code 33 the up current at the top of the lock window falls about 10% below its mid-window value at ss (up_high_pct). A seed's worst up/down mismatch is mostly the replica halves, the two DACs and the replica amplifier's loads.

An earlier simulation of this revision on copies of the two cells, before it first entered the product, gave sigma(Icp) 2.76%, 2.01% and 3.17% and a worst seed mismatch of 8.85%, 12.27% and 7.33% at tt, ss and ff. It was taken out once because run B gave one charge error at ss, which the detector's matched outputs now remove.
