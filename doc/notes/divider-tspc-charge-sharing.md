# Charge sharing in the prescaler flops

## What failed

The first cut of crebs_presc divided by 4 with mc high. It ran alone, clocked through an inverter from a pulse source at 9 GHz, at tt (a scratch deck, schematic). Two faults were found in turn.

## Cause

In the output stage of each TSPC flop, the clock device sat at the bottom of the pull-down stack. While ck was low, q shared its charge with the stack node below the data device, and q1 and q3 sagged from 0.70 V to about 0.52 V. The first flop then read a false q3.

With that fixed, the first flop still gave the wrong state after the q3 fall. Its sampling stage had the clock device at the top of a three-high PMOS stack. q3 falls about 10 ps after the clock edge, and the stack node, still at vdd, was switched onto n11 and raised it to 0.32 to 0.40 V. This half discharged n2, and q1 went high when it should have stayed low.

## Fix

Every sampling stage and every output stage now has its clock device next to its output node. The same rule holds in the counter bits of crebs_pcnt. After the change the prescaler gave ratios of 4 and 5 from 7 to 16 GHz at tt, ss and ff in the same scratch deck, and 20 GHz at ss.
