# Hold divider ladder

## What failed

The first cut of crebs_hold switched its resistor ladder at both ends (a 100-fin lvt PMOS to vdd and a 100-fin lvt NMOS to vss) and reached vc1 through transmission gates. It ran in a scratch DC deck that holds each tap into the loop filter, at tt, ss and ff (schematic). The taps were pulled toward mid-supply: tap 7 read 21.9 mV low at tt and 28.9 mV low at ss, and the tap step was 15% short.

## Cause

The ladder was only 735 Ohm, because it must charge C1 to 1 mV in 40 ns. The two enable switches added about 125 Ohm in series, and a FinFET's on-resistance does not follow the resistors' spread, so the ratio could not be trimmed once for every corner. Switches some 25 times wider would fix the ratio, but their leakage at 125 C (about 10 nA a fin for slvt) would then flow into the filter once the divider is released. The drift had to stay near a millivolt over 1 us, which allows about 20 nA into 20 pF.

## Fix

The ladder now hangs from vdd and is switched at its foot alone, by a 1200-fin rvt NMOS of 4.9 Ohm. The foot resistor is short by that on-resistance at tt. The taps reach vc1 through NMOS switches only. Released, the ladder rests at vdd, so every tap switch has its gate at least vc1 below its source and is cut off, while the enable switch's own leakage runs from vdd to vss and never reaches the filter. The same scratch decks then gave these results (schematic):

| Corner | Tap error, tap 0 to tap 7 | Settling from 0 V to tap 7, to 1 mV | Drift over 1 us released, vc1 at 0.20 V | Drift at 0.35 V and 0.50 V | Release step on vc1 |
|---|---|---|---|---|---|
| tt | +0.03 to +0.02 mV | 22.6 ns | +0.02 mV | -0.01 and -0.07 mV | -0.08 mV |
| ss | +0.95 to +0.56 mV | 35.1 ns | +1.30 mV | +0.01 and -0.05 mV | -0.05 mV |
| ff | -0.38 to -0.22 mV | 13.5 ns | 0.00 mV | -0.02 and -0.11 mV | -0.11 mV |

The ladder draws 1.43 mA at tt while hold is high. Released, the divider draws 59 nA at tt and 1.04 uA at ss, which is the enable switch's leakage.

Taps 4 to 7 have since become transmission gates, because their nmos falls out of strong inversion at slow and cold (note Hold divider tap switches).
