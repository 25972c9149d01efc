# Operating point of the ring

## What failed

A deck that starts with a DC operating point on crebs_vco prints several `Warning: singular matrix` lines for the internal nodes of the large gate-capacitance devices, before dynamic gmin stepping finds the solution. The ngspice runner (spice/) treats any such line as a failure, so the run is rejected although the operating point is right.

## Cause

The DC solution of a ring is its metastable point, with every node near mid-supply and every gain stage at its highest gain. Newton steps through that point are badly conditioned when thousands of fins of gate capacitance hang on the same nodes. The same warnings appeared with KLU, with `rshunt` and with a smaller gmin (scratch decks with crebs_vco at tt, schematic).

## Fix

Start every transient that contains the ring with `uic` and give the ring a lopsided initial state, for example:

```
.ic v(xvco.n1)=0.5 v(xvco.n2)=0 v(xvco.n3)=0
.tran 3p 23n 0 3p uic
```

The bias cell starts cleanly from zero with `uic` (en low, then raised). benches/decks/vco.sp shows the form. A deck that needs an operating point of the other blocks must still skip it for the ring.
