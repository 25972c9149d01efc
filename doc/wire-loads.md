# Margins with doubled wire loads

No analog block of CREBS is drawn on ASAP7, so the layout stage is a study in which every wire load is
doubled. Every internal net of every block carries the parameter cwire, 0.15 fF in the product
(circuits/crebs_wire.sp). `make wire-loads` exports the committed tree into build/wire/tree, sets cwire to
0.30 fF there, runs the whole sign-off of that copy at tt, ss and ff, and writes the table below from the
two runs' values.

PENDING

## Every row at both wire loads

The margin is the distance from the limit in the row's unit, positive where the row is met. The change is
the value at 0.30 fF less the value at 0.15 fF.

<!-- table written by python3 -m benches.wire_loads, do not edit by hand -->
<!-- end of the generated table -->
