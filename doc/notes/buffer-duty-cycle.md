# Duty cycle of the output buffer

## What failed

The first cut of crebs_buf gave a 62.6% duty cycle at out with the ring at 5.7 GHz (code 0, vtune 0.20 V at tt, benches/decks/vco.sp, schematic). The limit is 50% with 5% either way.

## Cause

Edge times along the chain showed the last stage falling 31 ps after its input rose but rising 12 ps after its input fell, because the third stage could not pull the last stage's gates up fast enough. The squarer's second stage added about 7% more, since its threshold sat above half the swing of sq.

## Fix

The third stage of crebs_buf became 24 p and 6 n fins and the last stage 64 p and 24 n fins. Driven by an inverter from a 50% square wave at 5 GHz, the buffer alone then gives 50.1%. The squarer's second stage in crebs_vco became 8 p and 24 n fins, which pulls its threshold down to half the swing of sq.

The vco bench prints the range of the duty cycle over its points from 3 to 5 GHz. With these sizes it gives 48.4% to 52.8% at tt, 48.7% to 53.5% at ss and 47.3% to 51.2% at ff (schematic). The duty cycle falls by about 3% from the bottom to the top of each band, because the ring's own duty cycle follows its supply.
