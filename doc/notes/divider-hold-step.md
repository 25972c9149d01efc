# Divider hold run stopped at -40 C

## What failed

In a whole sign-off run the divider bench failed at ff. Its hold run (benches/decks/divider_hold.sp, ring clock at 3 GHz, -40 C, schematic) stopped at 2.33 ns with "Timestep too small", just after the first reset edge, so the bench printed no figure at ff. The same run had passed at ff before its time step was tied to the clock period to save CPU time.

## Cause

The hold run's step cap was one fiftieth of the clock period, 6.7 ps at 3 GHz. At -40 C the reset edge of the counter's load stack against its keepers was too fast for that step, and the solver could not recover.

## Fix

The step cap of every divider hold run is now at most 2 ps. The failing deck reached its end at ff with a 2 ps cap, while a looser tolerance (gmin 1e-14, reltol 2e-3) with the old step failed in the same place.
