# Pump current under mismatch

## What was found

The pump bench applies a 15 mV sigma threshold shift (delvtrand) to every FinFET of the bias cell, the detector and the pump, over eight fixed seeds, and reads the steady currents at code 33 (benches/decks/pump_dc.sp through benches/pump.py, schematic). The spread is far above the 5% that the trim budget allows, and the up and down currents of one seed differ by far more than the nominal 2%.

| Corner | sigma(Icp) over 8 seeds | Worst up/down mismatch of a seed |
|---|---|---|
| tt | 26.6% | 28.5% |
| ss | 21.9% | 29.2% |
| ff | 30.4% | 32.9% |

## Cause

At 1.25 uA a fin the unit devices run in weak to moderate inversion. A DC sweep of single one-fin devices (tt, schematic) gave gm/Id of about 22 /V for the 42 nm units, so 15 mV moves a unit's current by about 33%. Averaging over 33 units leaves 5.7% from the DAC alone. The reference diode and each replica half hold only eight units, because the reference current is 10 uA, and they add about 12% each. The replica loop corrects the systematic difference between the up and down paths but not the random one between the two DACs and the two replica halves. These terms give about 18% for the up/down mismatch, close to what the seeds show, and the bias cell adds to sigma(Icp).

## Open

The design is unchanged. Two changes are expected to help, and neither has been simulated:

- Close the replica amplifier on the dump node, so that the two main DACs balance each other while the pump is idle. This removes the DAC and replica terms from the up/down mismatch but changes the steady-current measurement, which would then have to be made with the detector running.
- Use 32 units in each replica half and four one-fin instances on each side of the amplifier pairs, at the cost of 30 uA and about 60 FinFETs.

Note that no device size at this current density and headroom brings one 33-unit DAC below 5%, so sigma(Icp) under 5% also needs a lower gm/Id than a one-fin 1.25 uA unit allows.
