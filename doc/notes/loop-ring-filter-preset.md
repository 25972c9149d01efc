# Loop start with the ring's gate filter

## What failed

After the ring's fixed header took its gate from the bias cell through a 3.5 MΩ filter onto 15 pF (see the note on the ring's current noise), run B of the loop bench stopped at every corner in its open-loop calibration run with no divider edge, or one at ff (`signoff sim signoff/crebs.toml loop --corner CORNER`, schematic). The ring ran at about 1 GHz with vp near 0.29 V at tt, where 0.45 V was expected.

## Cause

The transistor loop starts with uic, from the pump's and bias cell's operating point and with every other node at 0 V. Two things went wrong at the filter:

- ib_ring is a net of crebs_top, not of the bias cell, so the preset did not carry it. It started at 0 V, and en was already high, so the bias cell gave no start pulse to charge the filter.
- With uic, ngspice charges each capacitor to the difference of its nodes' initial values. The supply node had none, so once ib_ring was preset, cfilt (ib_ring to vdd) started with 0.33 V across it the wrong way, and ib_ring jumped to 1.03 V when the supply came up. The fixed header stayed off for the whole run, because the filter's time constant is 50 µs.

With ib_ring preset at the diode's voltage, run B at ss then ran, but its loop gain came out 15.1% below the model's, over the 10% row (`signoff sim signoff/crebs.toml loop --corner ss`). The ring's fit solves the bias cell and the ring together, so the fixed header's gate leakage has lifted ib_ring by 3.7 mV through the 3.5 MΩ filter. The preset deck held only the bias cell and the pump, so run B's fixed current was about 2% higher and the ring ran 0.77% fast at the fit's vtune (5.0385 GHz at 0.3260 V). The calibration moved vtune down to 0.3173 V to reach 5 GHz, where the tuning device is deeper in weak inversion at ss and the ring's gain is lower.

## Fix

The loop bench now presets ib_ring from the preset deck's operating point and stops if that deck prints none. The preset deck holds the ring itself (crebs_vco at its metastable point, with the band code of the run), so ib_ring carries the header's gate leakage as in the fit, and only ib_ring is kept from the ring's nodes. The model's pump fit deck, the pump bench and run A's stand-in load ib_ring with 15 pF to vdd in place of the old diode. The transistor loop deck and run A's deck give the supply node its initial value in `.ic`. In a 3 ns copy of the tt calibration run, ib_ring then held 0.3273 V and vp 0.44 to 0.46 V. With the ring in the preset deck, run B at ss ran at 4.9889 GHz at the fit's vtune, was moved to 0.3285 V, and its loop gain came within 5.4% of the model's (`python3 -m benches.loop --corner ss --runs b`, schematic).

Note that any deck which starts crebs_top or crebs_vco with uic and en already high must preset ib_ring and the supply. The oscillator and search decks raise en after 0.5 ns, so the start-up boost charges the filter there.

At ff the preset deck's operating point with the ring in it failed every homotopy (singular matrix at the internal nodes of the fixed gate-capacitor devices, then "Timestep too small"), in the whole run's preset (`python3 -m benches.loop --whole --corner ff`). A `.nodeset` of vp at 0.62 vdd and the ring nodes at 0.31 vdd now guides it. With the guess the deck converged at ff, and it gave the same ib_ring and vp as before to 0.2 µV at tt and ss.

With the ring's bands fitted on demand (only the four bands that the preset reads), the same preset failed again at ff in the whole CI run of commit 13c592a, with a singular matrix at the internal nodes of the bank and fixed gate-capacitor devices and "Timestep too small; trouble with node vtune". The on-demand fit gave band 5 a gain of 7.247 GHz/V at the preset's 0.3828 V, against 7.249 GHz/V from the whole fit, and that small change of the preset's table was enough to lose the operating point. The loop bench fits all sixteen bands again, as it did when the preset converged at ff. The operating point of this deck stays fragile at ff, and a more robust start (for example a transient ramp of the supply instead of a DC solution) has not been tried.
