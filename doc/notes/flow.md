# Logic flow

The control logic (crebs_ctrl, the files of rtl/crebs_ctrl.f) is taken through the kit's stock OpenROAD flow on the asap7 platform of $FLOW_HOME. Yosys reads it with read_slang (SYNTH_HDL_FRONTEND = slang) and maps it at the slow corner (CORNER = WC). Placement, clock tree, repair and routing then time it at two corners at once, with the platform's slow and fast NLDM libraries:

| Corner | Libraries | Supply | Temperature |
|---|---|---|---|
| slow | WC_NLDM_LIB_FILES (SS) | 0.63 V | 100 C |
| fast | BC_NLDM_LIB_FILES (FF) | 0.77 V | 25 C |

flow/config.mk, flow/constraint.sdc and flow/flow.py are the whole flow. The configuration finds the RTL and the SDC from its own place in the tree, so a copy of the tree builds its own sources. Nothing from the kit or the flow is copied into the repository. The script writes the one file the flow needs at run time (a hook that reports each corner's worst slack after the final report) into the run folder.

## Constraints

The SDC is in ps and fF, as the platform's libraries are.

| Item | Constraint | Reason |
|---|---|---|
| clk | 4000 ps (250 MHz), 50 ps setup uncertainty | reference clock |
| fdiv | own clock, 1150 ps | the ring's highest frequency at ff (10.1 GHz) over N = 12, with margin |
| Derate | 0.95 early, 1.05 late | 5% on-chip variation |
| rst_n, reg_we, reg_addr, reg_wdata | 800 ps max, 0 min input delay to clk | register port and reset from logic on the reference |
| early, cnt_q, lk | 2000 ps max input delay to clk, no hold | asynchronous, each into a two-stage synchroniser |
| fdiv to clk | max delay 1150 ps without clock latency, no hold | Gray count into its synchroniser |
| clk to fdiv | false path | reset asserts cnt_rst, which holds the divider, so fdiv has no edge near the release of rst_n |
| Outputs | 1000 ps max, 0 min output delay to clk | the analog blocks take every control on the next reference edge |
| Drive and load | BUFx2_ASAP7_75t_R on every input, 2 fF on every output | |

The analog inputs change at any phase of clk, so a hold check on them has no meaning. Their late budget of half a period keeps the wire into each first synchroniser stage short. The Gray count moves one bit for each fdiv edge, so the crossing is bounded rather than cut: a bound of one fdiv period without clock latency keeps the skew of its bits below the time between two codes. The clock uncertainty stands for the reference's jitter between edges and is therefore applied to setup only.

## Floorplan and repair

The core is square at 50% utilisation with a 1 um margin, and the placement density is 0.60. The flow repairs hold at both corners with HOLD_SLACK_MARGIN = 20 ps and setup with no extra margin. Every other setting is the platform's default.

## Running it

You run the flow by hand with `make flow`, which calls `python3 flow/flow.py --folder build/flow --cores 3`. The script empties the flow's work folders, runs synth, floorplan, place, cts, route and finish with one make call each, reports each stage as it starts, and keeps each stage's log as make_STAGE.log in the run folder. Under signoff it runs in $SIGNOFF_DIR as the bench flow. `python3 flow/flow.py --reports DIR` reads a folder of reports, named as the flow names them, and runs no flow (tests/test_flow.py uses it).

Each figure is read from the flow's own output, and any missing report, section or line that can't be read makes the script exit non-zero:

| Figure | Source |
|---|---|
| setup_slack_ns, hold_slack_ns | worst of both corners, finish__timing__setup__ws and finish__timing__hold__ws of the final metrics, which must agree within 10 ps with the worst of the corner report |
| setup_slack_CORNER_ns, hold_slack_CORNER_ns | the corner report written by the final stage |
| derate_pct | the smaller of the early and late derate in the SDC that the flow wrote out (6_final.sdc), 0 where one is missing |
| route_violations | entries of the routed database's DRC report (5_route_drc.rpt), which must equal the router's own final count |
| power_mw, power_slow_mw | total of the final report's power section at the fast and the slow corner |
| cells, area_um2 | standard cells (taps and ties included, fill left out) and their area, from the final metrics |

The flow's `make lvs` fails as installed, so the bench leaves it out. The routed GDS is written, but no DRC deck of the kit is run on it.

## Results

These come from `signoff sim signoff/crebs.toml flow -j 1` on the flow files of commit cc0380f (layout, vectorless power). The same figures came from `python3 flow/flow.py --folder build/flow1` on the same files.

| Figure | slow | fast | Row |
|---|---|---|---|
| Worst setup slack | 0.465 ns | 0.805 ns | flow_setup, met |
| Worst hold slack | 0.051 ns | 0.023 ns | flow_hold, met |
| Derate | 5% | 5% | flow_derate, met |
| Violations after detailed routing | 0 | | flow_routing, met |
| Total power | 0.836 mW | 1.350 mW | over the plan's 0.3 mW |

The logic has 3,230 cells (237 registers, 237 ties, 233 tap and end cells) on 350.1 um2 of cell area, in a core of 633 um2. The worst setup path is the Gray count from fdiv to its synchroniser under its 1150 ps bound. The worst hold path is at the fast corner.

Under signoff the run took 12.0 CPU-minutes and 6.2 minutes of wall-clock time at 3 cores, with a load average of 4.5 to 7.3 on the shared 8-core machine. The run by hand took 9.1 CPU-minutes and 4.9 minutes at a load average of 2.9 to 4.6. Routing takes about two thirds of the CPU time. Note that the bench runs the flow on 3 threads while signoff counts one core for each bench point. In CI the bench runs once for its rows and once more for its fault, so it adds 18 to 24 CPU-minutes to the 198.5 of the last whole run, and the fault's phase grows by about 6 minutes of wall-clock time. The bench allows 15 minutes.

## Power

The power figure is vectorless: OpenSTA's default activity on the inputs, propagated through the logic, with fdiv at its constrained 870 MHz. About 85% of it is combinational. After lock the search, trim and register logic idle, so the real figure is expected to be lower, but no simulated workload has been run through the routed netlist to show it. The figure stands in signoff/pending as logic-power. No design change has been tried yet. The platform leaves its integrated clock-gating cells out of the flow (ICG* in DONT_USE_CELLS), so gating the registers that idle after lock would need gating from standard cells, timed by hand.

## Planted fault

tests/faults/flow_early_derate_sign.patch writes the early derate as 1.05, the late factor, in place of 0.95. The flow still closes with it, and the bench prints derate_pct = -5, which the flow_derate row rejects. On a copy of commit cc0380f with the patch applied, `python3 flow/flow.py --folder build/fault-run` gave setup slack 0.469 ns, hold slack 0.026 ns, 0 violations and derate_pct = -5 in 11.2 CPU-minutes and 6.1 minutes of wall-clock time, at a load average of 5.9.

## Failures met

The first run stopped in the clock tree stage with RSZ-0060 (maximum buffer count reached) after inserting 629 hold buffers. The 50 ps clock uncertainty was applied to hold as well as setup, so every register-to-register path without logic, such as each synchroniser's second stage, missed hold at the fast corner. The uncertainty now applies to setup only, because jitter between edges does not enter a hold check, which compares one edge. The flow then inserted 90 hold buffers and closed.
