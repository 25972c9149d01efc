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

You run the flow by hand with `make flow`, which calls `python3 flow/flow.py --folder build/flow --cores 3`. The script empties the flow's work folders, runs synth, floorplan, place, cts, route and finish with one make call each, reports each stage as it starts, and keeps each stage's log as make_STAGE.log in the run folder. It then measures the power in lock (see Power below), which adds about 15 seconds. Under signoff it runs in $SIGNOFF_DIR as the bench flow. `python3 flow/flow.py --reports DIR` reads a folder of reports, named as the flow names them, and runs no flow (tests/test_flow.py uses it).

Each figure is read from the flow's own output, and any missing report, section or line that can't be read makes the script exit non-zero:

| Figure | Source |
|---|---|
| setup_slack_ns, hold_slack_ns | worst of both corners, finish__timing__setup__ws and finish__timing__hold__ws of the final metrics, which must agree within 10 ps with the worst of the corner report |
| setup_slack_CORNER_ns, hold_slack_CORNER_ns | the corner report written by the final stage |
| derate_pct | the smaller of the early and late derate in the SDC that the flow wrote out (6_final.sdc), 0 where one is missing |
| route_violations | entries of the routed database's DRC report (5_route_drc.rpt), which must equal the router's own final count |
| power_mw, power_slow_mw | total of the final report's power section at the fast and the slow corner, vectorless |
| power_locked_mw, power_locked_slow_mw | total of the locked power report (7_locked_power.rpt) at the fast and the slow corner |
| locked_vcd_pins | pins that took their activity from the VCD, which must be every pin |
| cells, area_um2 | standard cells (taps and ties included, fill left out) and their area, from the final metrics |

The flow's `make lvs` fails as installed, so the bench leaves it out. The routed GDS is written, but no DRC deck of the kit is run on it.

## Results

These come from `python3 flow/flow.py --folder build/flow-power --cores 3` on commit 08e51a1 (layout). `signoff sim signoff/crebs.toml flow -j 1` on the same flow files gave the same figures and met the four flow rows, and the flow files of 172150c gave the same timing, cells and vectorless power.

| Figure | slow | fast | Row |
|---|---|---|---|
| Worst setup slack | 0.316 ns | 0.804 ns | flow_setup, met |
| Worst hold slack | 0.053 ns | 0.023 ns | flow_hold, met |
| Derate | 5% | 5% | flow_derate, met |
| Violations after detailed routing | 0 | | flow_routing, met |
| Power in lock | 0.113 mW | 0.174 mW | plan's 0.3 mW, met |
| Vectorless power | 4.96 mW | 7.98 mW | |

The logic has 3,663 cells (229 registers, 229 ties, 248 tap cells) on 394.7 um2 of cell area, in a core of 722 um2. The clock tree stage inserted 99 hold buffers and global routing one more. The worst hold path is at the fast corner.

The run took 10.3 CPU-minutes and 5.5 minutes of wall-clock time at 3 cores, with a load average of 2.1 to 4.7 on the shared 8-core machine. Under signoff it took 11.8 CPU-minutes and 6.3 minutes at a load average of 2.5 to 3.6, and the run without the power stage on 172150c took 12.1 CPU-minutes and 6.0 minutes at a load average of 4.9. Note that the bench runs the flow on 3 threads while signoff counts one core for each bench point. In CI the bench runs once for its rows and once more for its fault, so it adds about 20 to 24 CPU-minutes to the whole run, and the fault's phase grows by about 6 minutes of wall-clock time. The bench allows 15 minutes.

Compared with the run of cc0380f (3,230 cells, 350.1 um2, 0.465 ns of setup slack at slow), the sequencer of 6e23fff, with its doubled pump code and its closing on the next faster band, added 433 cells and cost 0.149 ns of setup slack.

## Power

The power that counts against the plan's 0.3 mW is the power in lock, because the logic spends almost all its time there. The flow bench measures it on the routed database as follows:

1. Yosys writes the function of every cell of the platform's typical libraries as Verilog.
2. Icarus runs the logic bench's new_n16 case (N = 16, new mode, tt fit) on the routed netlist (6_final.v) with those cells, through reset, calibration and lock, and holds lock for 500 reference cycles (2 us). The case must lock.
3. A dump module opens the VCD on the first rise of lock, so the VCD holds the locked state alone.
4. OpenROAD loads 6_final.odb with the flow's extracted parasitics (6_final.spef), reads the VCD with `read_vcd -scope crebs_ctrl`, redefines fdiv at the reference period of 4000 ps (its rate in lock) and runs report_power at each corner.

The bench fails if the netlist, the database, the parasitics or the VCD is missing, if the case does not lock, or if any pin is left without activity from the VCD. In lock the registers and their clock tree draw most of the power (56% sequential and 39% clock at the fast corner), while the combinational logic, idle in lock, draws 5%. Note that the power during the 1.2 us of calibration after reset is not measured.

The vectorless figure is kept as a printed figure. It takes OpenSTA's default activity on every input, propagates it through the logic and clocks fdiv at its constrained 870 MHz, so 98% of it is combinational logic that is idle in lock. It rose from 1.35 mW on cc0380f to 7.98 mW with the sequencer of 6e23fff, and it describes no operating state of the logic. The platform leaves its integrated clock-gating cells out of the flow (ICG* in DONT_USE_CELLS), so gating the registers would need gating from standard cells, timed by hand. No design change was needed to meet the budget.

## Planted fault

tests/faults/flow_early_derate_sign.patch writes the early derate as 1.05, the late factor, in place of 0.95. The flow still closes with it, and the bench prints derate_pct = -5, which the flow_derate row rejects. On a copy of commit cc0380f with the patch applied, `python3 flow/flow.py --folder build/fault-run` gave setup slack 0.469 ns, hold slack 0.026 ns, 0 violations and derate_pct = -5 in 11.2 CPU-minutes and 6.1 minutes of wall-clock time, at a load average of 5.9.

## Failures met

The first run stopped in the clock tree stage with RSZ-0060 (maximum buffer count reached) after inserting 629 hold buffers. The 50 ps clock uncertainty was applied to hold as well as setup, so every register-to-register path without logic, such as each synchroniser's second stage, missed hold at the fast corner. The uncertainty now applies to setup only, because jitter between edges does not enter a hold check, which compares one edge. The flow then inserted 90 hold buffers and closed.
