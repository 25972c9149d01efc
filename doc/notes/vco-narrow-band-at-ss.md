# Narrow bands at the slow corner

## What failed

The first cut of crebs_vco used lvt ring inverters, an lvt header and a PTAT fixed current from crebs_bias. At tt its bands were 27% wide over the tuning window, but at ss they were only 9.5% wide (code 0 went from 5.88 GHz at 0.20 V to 6.44 GHz at 0.50 V, scratch runs of benches/decks/vco.sp at ss, schematic). With a bank step of about 11% between codes 0 and 1, that leaves adjacent bands with almost no overlap.

## Cause

Two effects added up at ss (0.665 V, 125 C):

- The PTAT fixed current rose by 10% while the slvt tuning device lost a third of its current swing to the hot, slow corner, so the tuning share of the ring current fell from 58% to 38%.
- The header ran out of headroom. The ring's supply sat near 0.50 V, which left the header 0.15 V, less than its overdrive, so extra diode current barely reached the ring. A probe of the header current showed 1.24 times more current at 0.50 V than at 0.20 V, against 1.38 times in the diode.

## Fix

- The ring inverters, the squarer's first stage, the diode and the header use slvt, which lowers the ring supply by about 50 mV.
- The diode and the header run at a quarter of the old current density, so the header stays saturated with 0.15 V across it.
- crebs_bias makes the fixed current with slvt NMOS units whose gates sit at vdd/2, the same flavour as the tuning device. The tuning share then holds over corners, at the cost of a wider spread of the bands themselves, which the bank ratio absorbs.

After the fix, code 0 is 26% wide at ss and 30% wide at tt (benches/decks/vco.sp, code 0, schematic), and the vco bench gives an overlap above 50% at every corner.
