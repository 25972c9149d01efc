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

## Open

The design is unchanged. Two changes are expected to help, and neither has been simulated:

- Close the replica amplifier on the dump node, so that the two main DACs balance each other while the pump is idle. This removes the DAC and replica terms from the up/down mismatch but changes the steady-current measurement, which would then have to be made with the detector running.
- Use 32 units in each replica half and four one-fin instances on each side of the amplifier pairs, at the cost of 30 uA and about 60 FinFETs.

Note that no device size at this current density and headroom brings one 33-unit DAC below 5%, so sigma(Icp) under 5% also needs a lower gm/Id than a one-fin 1.25 uA unit allows.

## Degenerated revision, not yet in the product

A revision of crebs_cp and crebs_bias was simulated on copies of the two files, with the same ports, unit and DAC. Each group of current devices gets one source resistor scaled to the group (100 kOhm for a PMOS unit and 80 kOhm for an NMOS unit, divided by the units in the group), so about 0.1 V drops across it and a unit's sensitivity to its threshold falls about threefold. The resistors carry no mismatch, and ratio-matched degeneration keeps every current ratio independent of the resistor spread. The pump reference flows from ib_pump straight into a 17.35 kOhm resistor held at vdd/2 by an amplifier with sixteen one-fin inputs a side, so it passes through no mirror, and it becomes 20 uA at tt. The reference stack and each replica half have 16 units. crebs_cp grows from 222 to 259 FinFETs and crebs_bias from 22 to 51.

The pump bench on the copies (eight seeds, 15 mV on every FinFET of both cells, schematic) gave these figures.

| Corner | icp_ua | match_pct | lk_errors | icp_sigma_pct | seed_match_pct |
|---|---|---|---|---|---|
| tt | 41.20 | 0.25 | 0 | 2.76 | 8.85 |
| ss | 31.86 | 1.02 | 0 | 2.01 | 12.27 |
| ff | 54.19 | 0.17 | 0 | 3.17 | 7.33 |

The price is headroom. At code 33 the up current at vtune = 0.5 V falls 11% below its mid-window value at tt and 23% at ss, against 7% and 15% before, and the two cells draw 5.8 uA with the bias disabled. The worst seed's up/down mismatch is still 7% to 12%, mostly from the replica halves, the two DACs and the replica amplifier's one-fin loads.

The revision is not in circuits/ yet, because the closed loop has not been run with it at any corner. It counts as the first recorded attempt at the 5% target.
