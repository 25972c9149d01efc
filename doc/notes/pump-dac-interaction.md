# Pump DAC current at high codes

## What was found

The model's pump fit (model/decks/pump.sp through `python3 -m model.fit`, schematic) measures each DAC bit alone and the codes 33 and 63. At code 63 the pump gives less than the sum of its six bits, and most of all for the up current near the top of the tuning window.

| Corner | vtune | Up, code 63 against the bits' sum | Down, code 63 against the bits' sum | Up over down, code 63 |
|---|---|---|---|---|
| tt | 0.20 V | -2.7% | -3.1% | +0.6% |
| tt | 0.35 V | -2.6% | -1.6% | -0.8% |
| tt | 0.50 V | -5.7% | -1.9% | -3.4% |
| ss | 0.20 V | -4.5% | -4.0% | +0.7% |
| ss | 0.35 V | -5.6% | -1.2% | -3.0% |
| ss | 0.50 V | -14.7% | -1.1% | -10.7% |

At code 33 the same comparison stays within 0.8% at both corners. The pump bench judges up and down match at code 33 only, so it does not see the 10.7% at code 63, 0.50 V and ss.

## Cause

Every unit of a DAC feeds one source node through one steering switch. The more units are on, the more that switch drops and the less headroom each unit keeps, so a bit measured alone carries more than it does beside the others. The up side loses more because its units are PMOS with less headroom above a high vtune.

## What the model does

The model fits each bit's weight against vtune from single-bit codes, and one interaction term from codes 33 and 63: a code's current is the sum A of its bits' weights less kappa times (A squared less the sum of each bit's weight squared). Codes 21 and 42, which the fit does not use, then agree within 0.4% at tt and 1.3% at ss from 0.2 to 0.5 V. A bit built with fewer units lowers its own weight, so it shows in every code that holds it.

## Open

The trim sets codes of 25 to 27 at tt, where the effect is under 1%. Codes near 63 (a slow ring at ss with a large N) would take up to 15% less current than the trim assumes, and their up and down currents differ by up to 11% near 0.5 V.
