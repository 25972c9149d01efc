# CREBS clock synthesizer

CREBS is a 3.0 to 5.0 GHz integer-N clock synthesizer IP for the PHY of a wide stacked-memory
interface. It is built on ASAP7 FinFETs at 0.70 V ±5% for -40 to 125 °C, as hand-written SPICE
on the PDK's predictive models. A 250 MHz reference is multiplied by N = 4M + S (12 to 20) in a
charge-pump loop with an 8 MHz bandwidth. The oscillator is a three-stage current-starved ring with
a 4-bit bank of switched FinFET gate capacitance. Its current comes from a fixed header whose gate is
filtered well below the loop bandwidth and a tuning header that mirrors the vtune device one to one,
which holds the current's noise to the ring's share of the jitter budget. Before the loop closes, the band is chosen by a
successive-approximation search that counts prescaler cycles: the tuning node is held at a tap of a
switched resistor divider, the programmable counter counts prescaler output cycles at ÷4 for a
window of 16 reference cycles, and a window flop records whether the terminal edge came first.

The control logic (rtl/, SystemVerilog) runs the search, measures the ring's gain with two
64-cycle counts at taps 7 and 0, sets the pump code for an 8 MHz crossover, hands the loop over on
one reference edge with the pump at twice that code until lock, and declares lock. The band and pump
code are chosen at the temperature at which the sequence runs and are then held. Lock through a later
change of the die's temperature is not covered by this release, so restart the sequence after one.
An edge-by-edge Python model (model/) is fitted to ngspice runs of every block at the corner being
judged, and the logic runs around it under cocotb.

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
                              | gain trim, lock detect, registers (rtl/crebs_ctrl)    |
                              +-------------------------------------------------------+
```

## Results

Every figure below comes from one whole `signoff run signoff/crebs.toml` in a clean clone of commit
892650e (the CI script, `bash .ci/run` with an empty HOME), unless a row says otherwise. Each figure
names its run: the model with the RTL after block fits at the corner (model), run A of the loop bench
with the fitted ring and divider (run A), run B wholly on transistors (run B), or a bench of the
schematic. The only layout is the logic's, routed by the flow bench. Figures that are not met yet are
listed in `signoff/pending`.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Slowest band at 0.20 V (range_low) | ≤ 3.0 GHz | 2.16 | 2.07 | 2.33 | vco bench, schematic |
| Fastest band at 0.50 V (range_high) | ≥ 5.0 GHz | 7.58 | 6.25 | 9.39 | vco bench, schematic |
| Least overlap of adjacent bands (band_overlap) | ≥ 20% | 56.9 | 52.3 | 54.3 | vco bench, schematic |
| Code 15 at 0.3286 vdd (cover_low) | ≤ 3.0 GHz | 2.19 | 2.09 | 2.37 | vco bench, schematic |
| Code 0 at 0.6714 vdd (cover_high) | ≥ 5.0 GHz | 7.43 | 6.08 | 9.35 | vco bench, schematic |
| Code 15 at 0.3286 vdd, worst of eight seeds (cover_low_seeds) | ≤ 3.0 GHz | 2.48 | 2.30 | 2.73 | vco bench, schematic |
| Code 0 at 0.6714 vdd, worst of eight seeds (cover_high_seeds) | ≥ 5.0 GHz | 7.23 | 5.95 | 9.10 | vco bench, schematic |
| Ring at the first search window against the bias diode's own level, worst of eight seeds (bias_start_error) | ≤ 0.5% | 0.06 | 0.15 | 0.12 | vco bench, schematic |
| Ring's drift from the first search window to settled, worst of eight seeds (bias_drift) | ≤ 2.5% | 0.68 | 1.34 | 0.28 | vco bench, schematic |
| Fractional noise of the ring's current, 1 to 125 MHz (ring_current_noise) | ≤ 12 ppb/√Hz | 9.25 | 11.21 | 7.72 | ringnoise bench, schematic (.noise) |
| Wrong divide ratios at 5 GHz, N = 12 to 20 (divide_errors) | 0 | 0 | 0 | 0 | divider bench, schematic |
| Modulus control delay at 5 GHz (mc_delay) | ≤ 300 ps | 104 | 133 | 93 | divider bench, schematic |
| Wrong ratios and counts at the ring's highest frequency (divide_errors_fast) | 0 | 0 | 0 | 0 | divider_fast bench, schematic |
| Modulus control delay there (mc_delay_fast) | ≤ 300 ps | 103 | 132 | 93 | divider_fast bench, schematic |
| Counter bits moved while stopped 16 ns (count_hold) | 0 | 0 | 0 | 0 | divider_hold bench, schematic |
| Wrong counts in the hold runs (hold_count) | 0 | 0 | 0 | 0 | divider_hold bench, schematic |
| Wrong search decisions, N = 20 (search_window) | 0 | 0 | 0 | 0 | search bench, schematic |
| Wrong search decisions, N = 12 (search_window_n12) | 0 | 0 | 0 | 0 | search_n12 bench, schematic |
| Hold divider settling to 1 mV (hold_settle) | ≤ 40 ns | 19.5 | 30.0 | 11.9 | search bench, schematic |
| Wrong phase flags at errors of ±100 ps (clear) and ±200 ps (flagged) (phase_flag) | 0 | 0 | 0 | 0 | pump bench, schematic |
| Up and down current mismatch (pump_match) | ≤ 2% | 0.29 | 0.95 | 0.22 | pump bench, schematic |
| sigma(Icp) over eight seeds (pump_spread) | ≤ 5% | 4.11 | 3.53 | 4.18 | pump bench, schematic |
| Worst up/down mismatch of a seed (pump_seed_match) | ≤ 20% | 10.8 | 12.0 | 10.7 | pump bench, schematic |
| Worst pump DAC bit weight against 2^k units, 0.20 to 0.50 V (dac_bits) | ≤ 30% | 2.99 | 14.3 | 2.19 | dac bench, schematic, from the fits' pump runs |
| Reference spur, worst of nominal and eight seeds, N = 12 and 20 (reference_spur) | ≤ -35 dBc | -76.1 | -75.4 | -72.9 | spur bench, schematic, ring gain from the ring's fit |
| Integrated random jitter, 10 kHz to 125 MHz, estimate (jitter) | ≤ 5 ps | 1.29 | 1.59 | 1.07 | model, with schematic sensitivities and .noise |
| Lock from reset, new mode, worst N and start phase (lock_new) | ≤ 1.5 µs | 1.230 | 1.226 | 1.262 | model |
| Lock from reset, fallback mode, N = 12, 16, 20 (lock_fallback) | ≤ 4 µs | 3.522 | 3.530 | 3.554 | model |
| Fallback lock's least margin in the tuning window (fallback_band) | ≥ 0 mV | 62 | 82 | 61 | model |
| Least vtune margin in the tuning window after the ring's drift (drift_margin) | ≥ 0 mV | 57 | 68 | 39 | model, drift from the vco bench's decks |
| Bandwidth after trim, N = 12 and 20 (bandwidth_low) | ≥ 5.6 MHz | 7.64 | 7.04 | 8.41 | model |
| Bandwidth after trim, N = 12 and 20 (bandwidth_high) | ≤ 10.4 MHz | 8.76 | 7.98 | 8.47 | model |
| Phase margin after trim (phase_margin) | ≥ 55° | 61.6 | 61.0 | 60.2 | model |
| Bandwidth over the pump's eight seeds (bandwidth_seeds_low) | ≥ 5.6 MHz | 7.10 | 6.53 | 7.71 | model, seeds' pump currents from the schematic |
| Bandwidth over the pump's eight seeds (bandwidth_seeds_high) | ≤ 10.4 MHz | 9.19 | 8.24 | 8.93 | model, seeds' pump currents from the schematic |
| Phase margin over the pump's eight seeds (phase_margin_seeds) | ≥ 55° | 61.2 | 60.6 | 60.0 | model, seeds' pump currents from the schematic |
| Settling after a 0.25 ns step at the trimmed gain and ±30% (step_settle_gain) | ≤ 300 ns | 236 | 280 | 184 | model |
| Settling after a 0.25 ns step, N = 20 (lock_transistors) | ≤ 300 ns | 180 | 164 | 160 | run A |
| Model against the loop, phase step (model_agreement) | ≤ 20% | 3.9 | 3.1 | 5.4 | model against run A |
| Supply power at 5 GHz on the band nearest mid-window (power) | ≤ 12 mW | 2.36 | 1.54 | 3.76 | run B on bands 3, 1 and 5 (limit at tt only) |
| Cycles without N ring edges a divider period (count_errors) | 0 | 0 | 0 | 0 | run B |
| Cycles whose pump charge misses (charge_errors) | 0 | 0 | 0 | 0 | run B |
| Worst charge deviation of a judged cycle (charge_deviation) | ≤ 30% | 9.9 | 17.5 | 8.6 | run B |
| Loop gain of run B against the model (gain_error) | ≤ 10% | 1.5 | 3.9 | 4.7 | model against run B |
| Failed logic bench cases (logic_bench), cases run (logic_cases) | 0, ≥ 8 | 0, 42 | | | logic bench, RTL around the model |
| Outputs unknown after reset (logic_reset) | 0 | 0 | | | Icarus reset test |
| Worst setup slack at the flow's slow and fast corners, 5% derate (flow_setup) | ≥ 0 ns | 0.226 | | | flow bench, routed layout (slow corner worst) |
| Worst hold slack there (flow_hold) | ≥ 0 ns | 0.023 | | | flow bench, routed layout (fast corner worst) |
| Derate applied early and late (flow_derate) | ≥ 5% | 5 | | | flow bench, from the SDC the flow wrote |
| Violations after detailed routing (flow_routing) | 0 | 0 | | | flow bench, routed layout |

A nominal run simulates each group of identical units as one instance (see Quick start below).
The CI run of commit 87bad7c, which simulated every unit, printed the same figures to the third digit
or closer, except lock_new at tt, which was 1.278 µs there. That figure steps by 28 ns,
seven reference cycles, with the last digits of the block fits (`doc/notes/ci-time.md`).

The logic of commit 6e23fff runs the pump at twice its code until lock and reads the trim counts
sooner, which took lock_new from 1.306, 1.366 and 1.326 µs in the CI run of 4d6d6e6 to 1.230, 1.262
and 1.226 µs at tt, ss and ff in that of 00cbf63 (1.226, 1.254 and 1.226 µs in that of 47ba1ea, whose
detector and bias cell moved the block fits). The boost now ends on the lock detector's twelfth
clean cycle, not on the edge that claims lock, so that the step in loop gain comes before the
detector's judgement. That left every lock time of the logic bench and of the model's lock cases
unchanged and mended a late closing at ss that the refitted blocks had failed
(`doc/notes/logic-fits-refit.md`). The flow bench times the logic at the flow's own slow and fast library
corners in one run, so its four rows have a figure at tt only.

The logic bench ran 42 cases on the committed block fits of the present circuits (tests/cases,
made on commit d3a5321, CI run of commit 892650e). Four of them, the slow closing at ss (R10) at
N = 12, are listed misses. Their kept band would lock above the lock window, so the logic closes on
the next faster band at tap 5 and locks inside the window 1.218 to 1.338 µs after the start, but the
cases require closing at tap 7 (`doc/notes/slow-closing-ss.md`). They are listed in
`signoff/pending` and counted as listed misses, not failures. The same cases at N = 20 pass, locking
1.298 to 1.310 µs after the start against the plan's 1.35 µs. The stretch row for lock in the new
mode (1.1 µs) is missed at every corner by 126 to 154 ns. Through the kit's stock OpenROAD flow the routed logic meets
its four flow rows, and in lock, with the activity of a gate-level simulation, it draws 0.174 mW at the fast
corner against the plan's 0.3 mW (`doc/notes/flow.md`). The flow's own `make lvs` fails as installed on
this machine, so it is not run, and no LVS of the logic's layout is claimed. Every row measured with
doubled wire loads is met (`doc/wire-loads.md`). At the four crossings of the specification's ranges, every block's bench (vco, pump, dac, divider, divider_hold, both search benches and ringnoise) runs through with no stopped run (`make crossings` on commits 24ef7e5, 9008883 and d3a5321, schematic, `doc/crossings.md`). Every row there is met except ring_current_noise with fast passives on slow transistors (13.22 against 12 ppb/√Hz), which is listed in `signoff/pending` with three recorded attempts. The spur and loop benches have not been run at the crossings.

The jitter figure is an estimate, not a simulation of noise in time. ngspice has no periodic noise
analysis, so the estimate takes the ring's impulse sensitivity function from small charge kicks in one
transient, the device noise of each stage from .noise at points of the cycle, and the noise of the ring's
current path, the pump, the filter resistor and the reference (a clean crystal with a -150 dBc/Hz floor)
from .noise at lock, and passes each through the loop's transfer function at the trimmed gain
(`doc/notes/jitter-estimate.md`, `doc/plots/phase_noise.png`). The free-running ring's figure of merit
at 1 MHz is 157.6, 158.0 and 157.1 dB at tt, ss and ff, against a thermal bound of 165.2, 163.9 and
166.3 dB for a three-stage ring at each corner's temperature (model, CI run of commit 47ba1ea).

The pump is the degenerated revision, and the detector's inverted outputs are matched to its direct
ones, which halved the constant charge that the pump added to every comparison. Run B's charge
offset fitted over its judged cycles of the step response is +4.14, +2.72 and +1.41 ps at tt, ss and
ff (`loop.charge_offset_ps`, CI run of commit 47ba1ea; `doc/notes/pump-charge-offset.md`, `doc/notes/pump-mismatch.md`).

The whole transistor loop on the schematic of the present circuits (the degenerated pump and the ring
bias with its filter bypass), run once at each corner outside CI by `make lock-all` on commit f3ef465,
settled in 172, 168 and 164 ns at tt, ss and ff after the 0.25 ns step, agreed with the model within
2.1, 3.9 and 4.9%, and drew 2.40 mW in lock at tt. Like run B, it is preset on the band nearest
mid-window (band 3 at tt, 1 at ss and 5 at ff). At N = 20 the search keeps band 4 at tt and band 6
at ff, which lock higher in the tuning window with more header current and draw more. Near lock the pump's charge offset fitted over the
settled cycles is +0.59, +0.34 and -2.15 ps, far smaller at tt and ss than run B's figure during the
step response (`doc/notes/loop-whole-runs.md`, which also keeps the first pump's runs). Run A agreed with runs at a uniform 2 ps step cap within 0.08 ps at every corner (schematic, first
pump, `doc/notes/loop-two-run.md`).

## Quick start

On a fresh machine with ngspice, openvaf, Icarus Verilog, Yosys, the ASAP7 PDK under `$PDK_ROOT` and
`signoff` on the path, install the Python packages and run the main job. It is the calibrated lock
from reset at tt: the block fits at the corner, then the control logic in Icarus around the model
through search, trim and closing. It takes about 7 CPU-minutes, prints the lock times and loop
figures, and writes its plot to `doc/plots/calibrated_lock.png`:

```
python3 -m pip install -r requirements.txt && make calibrated-lock
```

`requirements.txt` pins each Python package that the project imports to the version with which the
last whole CI run passed, so a fresh machine builds the same figures. To move a pin, change its
version, run `make test` on a clean clone, and commit the new pin with the run's figures. Where a
figure moves, its run is named again in this README and in the datasheet.

The committed plot comes from that run at tt on commit a8570aa (model with the RTL on block fits of
the schematic, 411 CPU-s), which locked at N = 20 1.218 µs after reset release.

Run the tests and the whole sign-off (this is what CI runs):

```
make test
```

| Target | What it runs |
|---|---|
| `make vco`, `make divider`, `make search`, `make pump`, `make dac`, `make spur`, `make ringnoise`, `make model`, `make loop` | one bench at one corner (`CORNER=ss` or `CORNER=ff` for the others) |
| `make rtl` | the logic bench and the Icarus reset test |
| `make lock` | the whole loop on transistors for 340 ns, 27 to 30 CPU-minutes with its fits, and `doc/plots/lock_transient.png` |
| `make lock-all` | the same at tt, ss and ff side by side, one core each, without the plot |
| `make rtl-check` | Yosys reads the logic with read_slang and fails on any latch |
| `make wire-loads` | the whole sign-off with every wire load doubled, and the table of `doc/wire-loads.md` |
| `make crossings` | each block's shortest bench at the four crossings, outside CI, and the table of `doc/crossings.md` (`-j` runs them side by side) |

Each bench prints its progress and its figures and keeps its runs in `build/run/BENCH/CORNER/`
(under `signoff run`, in the point's own folder). A bench makes every ngspice run that its figures
come from, the block fits of the model, loop and dac benches included, and reads no run of another
bench, so no bench waits on another and a fault's rerun in a copy makes all of its own runs.
`make clean` empties `build/`.

A nominal run simulates each group of identical FinFET units on the same nodes (the pump's one-fin
current units, the bias cell's repeated diodes and copies) as one instance with `m` set, because the
copies carry the same current and each copy would cost a model evaluation at every time point. The
folder keeps the netlist with every unit in `cells.units.spice`, and the mismatch seeds vary each unit
from it. Each FinFET's threshold draw is computed from the seed and its own instance path and written
into the seed's netlist as a number, so adding or moving a device changes no other device's draw
(`doc/notes/mismatch-draws.md`). Every transient that holds the detector, the prescaler, the counter or
the window flop starts from a supply ramp of 2 ns from 0 V with the logic held in reset
(`doc/notes/held-start.md`). The circuit files repeat every unit, and `m` is set only on a FinFET device in the simulated
netlist, never on a subcircuit instance, where ngspice can drop it without a warning. A test of sixteen
units against one FinFET with `m=16` gives the same drain current to six digits (`tests/test_spice.py`), and the benches' figures at tt moved in the third digit or less,
apart from the model's lock time (doc/notes/ci-time.md). The two netlists round differently, and one
spur probe at ff stopped on a time step too small with the units merged, so a nominal run that fails
runs once more on every unit and keeps the failed log as `NAME.merged.log`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines
(`signoff help`). `signoff/crebs.toml` includes the locked limits in `signoff/crebs.limits.toml`
and declares the benches. `make test` runs `signoff run signoff/crebs.toml` whole after the tests.
The last line of its output is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in `signoff/pending` with its reason, and no release is cut while one does.

### Release check

`signoff run signoff/crebs.toml --release` ran once on a clean clone of commit 47ba1ea, after its CI
run, from 03:46 to 04:31 on 2026-12-23 (45.2 minutes of wall time, 244.7 CPU-minutes, with the
crossings run of the same commit on four more cores beside it). Its verdict was SIGNOFF PASS, with
release bars applied and no check left unrun. The items it listed:

| Check | Result |
|---|---|
| lock | passed, 2 of 2 items |
| spec | passed, 52 of 52 items, in 2323 s |
| faults | passed, 4 of 4 items, in 385 s |
| logic, arcs, reference, liberty | not applicable: no Liberty is given, and the specification's rows judge the model |
| rebuilt | not applicable: no rebuilt view is listed |
| goals | not applicable: no goal has a bound |

Its notes say that every analog block is simulated from its SPICE netlist with no layout extracted,
that the power row is stated at the typical corner, and that the flow rows and the logic bench
simulate no corner of their own. They also say that the stretch row lock_new_stretch is missed (1.254 µs
at ss against 1.1 µs) and jitter_stretch is met (1.708 ps at ss against 4 ps), and that the project's
own command benches are taken as printed. The run judges no row of
`signoff/pending`, whose keys are the project's own: the crossing rows come from runs outside CI,
and the logic bench counts its slow closing cases at N = 12 as listed misses. Those rows stay open
whatever the verdict.

The sign-off run also applies four planted faults in `tests/faults/` to copies of the project, and
each must turn a passing row into a failing one: the counter's terminal decode reading q1 in place of
the low-bit borrow (hold_count, from the divider bench's hold runs), the pump DAC's two top bits on each other's code lines
(dac_bits), the sequencer forgetting that it has retried a failed calibration
(logic_bench), and the logic's early derate written as the late factor in the flow's SDC (flow_derate). The closed loop on transistors is judged in the specification's two-run form, because
the whole transistor loop takes 27 to 30 CPU-minutes a corner with its fits (`make lock-all` on
commit f3ef465). The whole CI of commit 892650e took 37.8 minutes of wall time and 243.8
CPU-minutes on an otherwise idle 8-core machine, with the same figures as that of commit 3fc5974
(35.4 minutes and 227.4 CPU-minutes) and against 35.1 minutes and 226.6 CPU-minutes for that
of commit c7e00bd. That of commit 8a314a5, with the same figures as c7e00bd, took 45.1 minutes and
291.5 CPU-minutes, every bench 1.2 to 1.6 times slower at the same load. Their per-bench CPU times are recorded in `doc/notes/ci-time.md`.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file, `crebs_top.sp`, and the wire-load parameter `crebs_wire.sp` |
| `rtl/` | control logic, one module a file under `crebs_ctrl`, and its Yosys check |
| `flow/` | the logic's OpenROAD flow: configuration, SDC and the flow bench |
| `model/` | the edge-by-edge loop model, its block fits and decks, loop dynamics and comparisons |
| `benches/` | bench drivers, ngspice decks in `decks/`, behavioural stand-ins in `behavioural/` |
| `spice/` | the ngspice runner, the mismatch seeds and the waveform measurements that the benches and the model's fits use |
| `tests/` | pytest tests, the cocotb logic bench in `rtl/`, the reset test in `reset/`, planted faults in `faults/`, committed block fits in `cases/` |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design review, design notes in `notes/`, plots |

The CREBS clock synthesizer datasheet in `doc/` is the IP's user guide, with every row at tt, ss and ff and both search modes side by side.
Design notes in `doc/notes/` record each failure met while designing, with its cause and fix.
`doc/design_review.rst` keeps the review of the plan.
