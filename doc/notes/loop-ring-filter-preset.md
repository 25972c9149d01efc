# Loop start with the ring's gate filter

## What failed

After the ring's fixed header took its gate from the bias cell through a 3.5 MΩ filter onto 15 pF (see the note on the ring's current noise), run B of the loop bench stopped at every corner in its open-loop calibration run with no divider edge, or one at ff (`signoff sim signoff/crebs.toml loop --corner CORNER`, schematic). The ring ran at about 1 GHz with vp near 0.29 V at tt, where 0.45 V was expected.

## Cause

The transistor loop starts with uic, from the pump's and bias cell's operating point and with every other node at 0 V. Two things went wrong at the filter:

- ib_ring is a net of crebs_top, not of the bias cell, so the preset did not carry it. It started at 0 V, and en was already high, so the bias cell gave no start pulse to charge the filter.
- With uic, ngspice charges each capacitor to the difference of its nodes' initial values. The supply node had none, so once ib_ring was preset, cfilt (ib_ring to vdd) started with 0.33 V across it the wrong way, and ib_ring jumped to 1.03 V when the supply came up. The fixed header stayed off for the whole run, because the filter's time constant is 50 µs.

## Fix

The loop bench now presets ib_ring from the preset deck's operating point and stops if that deck prints none. The preset deck, the model's pump fit deck, the pump bench and run A's stand-in load ib_ring with 15 pF to vdd in place of the old diode. The transistor loop deck and run A's deck give the supply node its initial value in `.ic`. In a 3 ns copy of the tt calibration run, ib_ring then held 0.3273 V and vp 0.44 to 0.46 V.

Note that any deck which starts crebs_top or crebs_vco with uic and en already high must preset ib_ring and the supply. The oscillator and search decks raise en after 0.5 ns, so the start-up boost charges the filter there.
