# Operating point of the divider decks

## What failed

The divider bench's first divide-mode run at ff stopped before the transient with `Transient op failed, timestep too small`, after a singular matrix on the devices of the counter's zero detect (benches/decks/divider.sp at ff, schematic). At tt the operating point converged only after gmin stepping had failed, and the ngspice runner (spice/) rejects the run on that warning.

## Cause

The TSPC nodes of crebs_presc float while ck is steady, and at -40 C their leakage is too small to set a DC level. The prescaler alone needed `rshunt=1e11` to converge at ff.

## Fix

Both divider decks start the transient with `uic`, so every node starts at 0 V, and keep `rshunt=1e11` (7 pA at vdd, which makes the hold case slightly harder, not easier). The reset is held for four ring cycles after the clock starts, which sets the prescaler's state before the first count. Any deck that holds crebs_presc must start the same way at ff.

Since the held start (note Held start of the transients), the supply of both decks ramps from 0 V over 2 ns with the reset held, and the clock and every control start 3 ns later, so every count keeps its time from the reset's release.
