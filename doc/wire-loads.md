# Margins with doubled wire loads

No analog block of CREBS is drawn on ASAP7, so the layout stage is a study in which every wire load is
doubled. Every internal net of every block carries the parameter cwire, 0.15 fF in the product
(circuits/crebs_wire.sp). `make wire-loads` exports the committed tree into build/wire/tree, sets cwire to
0.30 fF there, runs the whole sign-off of that copy at tt, ss and ff, and writes the table at the end of
this page from the two runs' values.csv files. Give the run at 0.15 fF as `WIRE_BASE` (by default the last
local sign-off, build/signoff/crebs/spec/values.csv) and, if other jobs share the machine, a core count as
`WIRE_FLAGS="-j 4"`.

## State of the study

The whole run at 0.30 fF has not been completed yet. One was started on commit 2ebd96c and stopped after
25 minutes, before any bench finished, to free the cores for the closing runs of that commit. Its rows are
not reported here.

## Blocks without the pump, doubled loads

The oscillator and divider benches were run once at 0.30 fF with `signoff sim` on an export of commit
514b317 (schematic). Their circuits are those of the product except the pump half of crebs_bias, which
these benches do not load. The 0.15 fF figures come from the CI run of commit 0db5105, which has the same
circuits. The divider bench (divide_errors, mc_delay) was run at ss alone.

| Row | Limit | 0.15 fF tt / ss / ff | 0.30 fF tt / ss / ff |
|---|---|---|---|
| range_low | ≤ 3.0 GHz | 2.16 / 2.06 / 2.33 | 2.16 / 2.06 / 2.33 |
| range_high | ≥ 5.0 GHz | 7.58 / 6.25 / 9.38 | 7.57 / 6.24 / 9.37 |
| band_overlap | ≥ 20% | 56.8 / 52.5 / 54.2 | 56.8 / 52.5 / 54.2 |
| cover_low | ≤ 3.0 GHz | 2.18 / 2.09 / 2.36 | 2.18 / 2.09 / 2.36 |
| cover_high | ≥ 5.0 GHz | 7.42 / 6.08 / 9.34 | 7.42 / 6.08 / 9.33 |
| divide_errors | 0 | 0 / 0 / 0 | not run / 0 / not run |
| mc_delay | ≤ 300 ps | 104 / 133 / 93 | not run / 182 / not run |
| divide_errors_fast | 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| mc_delay_fast | ≤ 300 ps | 103 / 132 / 93 | 133 / 181 / 117 |
| count_hold | 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| hold_count | 0 | 0 / 0 / 0 | 0 / 0 / 0 |

The ring moves by less than 0.2%, because its nodes carry the bank's gate capacitance, which is far larger
than a wire load. The modulus control delay grows by 25 to 37%, since the counter's TSPC nodes are small.
It keeps 119 ps of margin at ss.

## Every row at both wire loads

The margin is the distance from the limit in the row's unit, positive where the row is met. The change is
the value at 0.30 fF less the value at 0.15 fF. The table is empty until a whole run at 0.30 fF completes.

<!-- table written by python3 -m benches.wire_loads, do not edit by hand -->
<!-- end of the generated table -->
