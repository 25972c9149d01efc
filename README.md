# CREBS clock synthesizer

CREBS is a 3.0 to 5.0 GHz integer-N clock synthesizer IP for the PHY of a wide stacked-memory
interface. It is built on ASAP7 FinFETs at 0.70 V ±5% for -40 to 125 °C, as hand-written SPICE
on the PDK's predictive models. A 250 MHz reference is multiplied by N = 4M + S (12 to 20) in a
charge-pump loop with an 8 MHz bandwidth. The oscillator is a three-stage current-starved ring with
a 4-bit bank of switched FinFET gate capacitance. Before the loop closes, the band is chosen by a
successive-approximation search that counts prescaler cycles: the tuning node is held at a tap of a
switched resistor divider, the programmable counter counts prescaler output cycles at ÷4 for a
window of 16 reference cycles, and a window flop records whether the terminal edge came first.

```
             +---------+  up/dn  +-----------+  vtune  +-----------------+  ck   +--------+
  ref ------>|  PFD    |-------->| pump +DAC |----+--->| ring + bank     |--+--->| buffer |--> out
  250 MHz    | clr, lk |         | replica   |    |    | b[3:0], vtune   |  |    +--------+
             +---------+         +-----------+    |    +-----------------+  |
                  ^ fdiv            ^ c[5:0]      |          ^ band         |
                  |                 |          +--+---+      |              v
                  |                 |          | loop |      |         +----------+
                  |                 |          |filter|      |         | TSPC 4/5 |
                  |                 |          +--+---+      |         +----+-----+
                  |                 |   hold,tap  |          |           pck|  ^ mc
                  |                 |  +----------+--+       |              v  |
                  |                 |  | hold divider|       |       +-----------------+
                  |                 |  +-------------+       |       | programmable    |--tc--> window flop --> early
                  +-----------------|------------------------|-------| counter (9 bit) |--q[8:0]
                                    |                        |       +-----------------+
                              +-----+------------------------+------------------------+
                              | control logic (reference clock): sequencer, SAR,      |
                              | gain trim, lock detect, registers (not built yet)     |
                              +-------------------------------------------------------+
```

## Results

Every figure below is from the schematic (hand-written netlists with estimated wire loads of
0.15 fF a net, no layout). The run that made each figure is named beside it. Rows of the
specification that are not met, or whose bench is not built yet, are listed in
`signoff/pending`.

The figures come from one whole `signoff run signoff/crebs.toml` in a clean clone (the CI script),
except the divider at ff, which comes from `signoff sim signoff/crebs.toml divider --corner ff` after
the fix in `doc/notes/divider-hold-step.md`. Each bench prints the same figures when you run it alone
(`python3 -m benches.BENCH --corner CORNER`).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Slowest band at 0.20 V (range_low) | ≤ 3.0 GHz | 2.15 | 2.04 | 2.38 | vco bench, schematic |
| Fastest band at 0.50 V (range_high) | ≥ 5.0 GHz | 7.60 | 6.35 | 9.33 | vco bench, schematic |
| Least overlap of adjacent bands (band_overlap) | ≥ 20% | 57.6 | 57.9 | 50.5 | vco bench, schematic |
| Code 15 at 0.3286 vdd (cover_low) | ≤ 3.0 GHz | 2.18 | 2.06 | 2.42 | vco bench, schematic |
| Code 0 at 0.6714 vdd (cover_high) | ≥ 5.0 GHz | 7.39 | 6.08 | 9.28 | vco bench, schematic |
| Wrong divide ratios, N = 12 to 20 (divide_errors) | 0 | 0 | 0 | 0 | divider bench, schematic |
| Modulus control delay (mc_delay) | ≤ 300 ps | 104 | 133 | 93 | divider bench, schematic |
| Counter bits moved while stopped 16 ns (count_hold) | 0 | 0 | 0 | 0 | divider bench, schematic |
| Wrong search decisions, N = 12 and 20 (search_window) | 0 | 0 | 0 | 0 | search bench, schematic |
| Hold divider settling to 1 mV (hold_settle) | ≤ 40 ns | 22.6 | 34.9 | 13.5 | search bench, schematic |
| Wrong phase flags (phase_flag) | 0 | 0 | 0 | 0 | pump bench, schematic |
| Up and down current mismatch (pump_match) | ≤ 2% | 0.05 | 0.37 | 0.02 | pump bench, schematic |
| Settling after a 0.25 ns step, N = 20 (lock_transistors) | ≤ 300 ns | 164 | 152 | 164 | loop bench, schematic |
| Supply power at 5 GHz, locked (power) | ≤ 12 mW | 1.97 | 1.34 | 3.10 | loop bench, schematic |

The pump's current spreads by 26.6% (one sigma over eight mismatch seeds at tt, pump bench,
schematic), far over the 5% that the gain trim's budget allows. The reference spur row, which
depends on it, has no bench yet.

## Quick start

On a fresh machine with ngspice, the ASAP7 PDK under `$PDK_ROOT` and `signoff` on the path, install
the Python packages and run the main job, which is the closed loop on transistors at the typical
corner locking after a 0.25 ns phase step. It takes 45 to 55 CPU-minutes and writes its plot to
`doc/plots/lock_transient.png`:

```
python3 -m pip install -r requirements.txt && make lock
```

Run the tests and the whole sign-off (this is what CI runs):

```
make test
```

`make vco`, `make divider`, `make search`, `make pump` and `make loop` run one bench at one corner
(`CORNER=ss` or `CORNER=ff` for the others). Each prints its progress and its figures, and keeps its
runs in `build/run/BENCH/CORNER/`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines
(`signoff help`). `signoff/crebs.toml` includes the locked limits in `signoff/crebs.limits.toml`
and declares the benches. `make test` runs `signoff run signoff/crebs.toml` whole after the tests.
The last line of its output is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in `signoff/pending` with its reason, and no release is cut while one does.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file, `crebs_top.sp`, and the wire-load parameter `crebs_wire.sp` |
| `benches/` | bench drivers, ngspice decks in `decks/`, behavioural stand-ins in `behavioural/` |
| `tests/` | pytest tests of the bench measurements, `cases/` and `fixtures/` |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design review, design notes in `notes/`, plots |

Design notes in `doc/notes/` record each failure met while designing, with its cause and fix.
`doc/design_review.rst` keeps the review of the plan.
