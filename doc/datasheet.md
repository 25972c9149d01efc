# CREBS clock synthesizer datasheet

CREBS is an integer-N clock synthesizer IP for the PHY of a wide stacked-memory interface. It multiplies a 250 MHz reference by N = 4M + S, from 12 to 20, to give 3.0 to 5.0 GHz in 250 MHz steps. The loop is a charge-pump PLL with an 8 MHz bandwidth around a three-stage current-starved ring oscillator, whose 4-bit bank of switched FinFET gate capacitance sets the band. It is designed on ASAP7 FinFETs at 0.70 V as hand-written SPICE on the PDK's predictive models. There is no layout, so every figure below comes from the schematic or from the model fitted to it.

Before the loop closes, a successive-approximation search picks the band with the tuning node held at a tap of a resistor divider. The gain trim then measures the chosen band's gain and sets the pump current, which keeps the bandwidth near 8 MHz while the ring's gain spreads over the corners. Both are run by the control logic (crebs_ctrl, SystemVerilog), which you clock from the reference.

You can use two search modes. The new mode counts prescaler cycles over 16 reference cycles a window. The fallback mode counts divider edges over 80 or 160 reference cycles a window. Both set the four band bits MSB first.

## Pins

The analog part is the subcircuit crebs_top. Its control pins are driven by crebs_ctrl, whose port each one connects to is given in the table.

| Pin | Direction | Logic port | Meaning |
|---|---|---|---|
| vdd, vss | supply | | 0.70 V supply and ground |
| ref | in | clk | 250 MHz reference |
| en | in | bias_en | bias enable |
| bias_run | in | bias_run | opens the ring bias filter's bypass, 36 reference cycles into the bias step |
| pump_en | in | pump_en | charge pump enable |
| b0 to b3 | in | band[3:0] | band code (0 is the fastest band) |
| c0 to c5 | in | icp[5:0] | pump code, 1.25 µA a step |
| hold, t0 to t2 | in | hold, tap[2:0] | hold divider on and its tap |
| rst | in | cnt_rst | counter and prescaler reset |
| cnt_en, div | in | cnt_en, cnt_div | counter clock enable, divide mode |
| ld0 to ld8, s0, s1 | in | cnt_ld[8:0], cnt_s[1:0] | counter load (M or the search target) and swallow count S |
| win, clr | in | win, win_clr | search window and window flop clear |
| pfd_clr | in | pfd_clr | detector clear |
| out | out | | buffered clock output, 50 fF load |
| fdiv | out | fdiv | divider output |
| lk | out | lk | phase flag, set for an error beyond about 107 ps (ff) to 193 ps (ss), 142 ps at tt |
| early | out | early | window flop (terminal count before the window closed) |
| q0 to q8 | out | cnt_q[8:0] | counter state |
| vtune | out | | tuning node, for observation only |

The logic has these ports besides the ones above.

| Port | Direction | Meaning |
|---|---|---|
| rst_n | in | asynchronous reset, active low |
| reg_we, reg_addr[1:0], reg_wdata[7:0] | in | register write port, clocked by clk |
| lock | out | loop locked |
| lol | out | loss of lock seen, the sequence restarted from the search |
| cal_fail | out | calibration failed twice |
| busy | out | sequence running |

Every input from the analog side is asynchronous to clk. The logic reads early and cnt_q through two-stage synchronisers, and only while the counter is stopped.

## Registers

| Address | Field | Reset | Meaning |
|---|---|---|---|
| 0 | bit 0, mode | 0 | 0 for the new mode, 1 for the fallback mode |
| 0 | bit 1, start | 0 | starts the sequence from idle |
| 1 | N | 16 | divide ratio, held to 12 to 20 |
| 2 | fallback window | 80 | 160 selects 160-cycle windows, any other value 80 |

The logic latches the registers when the sequence starts. A write to any register while the sequence runs or the loop is locked restarts it from the hold step with the new values. bias_en and bias_run stay high through the restart. A write in the bias step's last 10 cycles, before bias_run has risen, runs the hold step again, and bias_run then rises 4 cycles before the restarted hold step's first counter reset. The new mode's window is fixed at 16 cycles.

## Operating sequence

You release rst_n, write N and the fallback window, and then write register 0 with start set. The logic then runs these steps.

| Step | Reference cycles | Time (ns) |
|---|---|---|
| Bias start with the divider at tap 7, bias_run raised after 36 cycles | 40 | 160 |
| Search, new mode, 4 × (1 reset, 16 window, 2 synchroniser) | 76 | 304 |
| Search, fallback mode, 4 × (1 + 80 + 2) or 4 × (1 + 160 + 2) | 332 or 652 | 1328 or 2608 |
| Trim count at tap 7 | 67 | 268 |
| Move to tap 0, settle and count | 77 | 308 |
| Arithmetic and move to the closing tap | 14 | 56 |
| Loop settling | about 60 | about 240 |
| Lock detection | 32 | 128 |

During the bias start the ring's bias filter is precharged, first by a fast boost and then by the bias diode itself through a bypass switch. bias_run opens that switch on the 36th reference cycle after bias_en, four cycles before the first search window's counter reset, so the filter holds the diode's own level through the search at every corner. bias_run stays high until reset, so a relock, a register write or a calibration retry neither waits for the bias again nor pulses it.

A window keeps its trial bit when the counter's terminal edge comes first, which means the ring runs too fast and more capacitance is kept. The trim computes the pump code from the two 64-cycle counts and closes the loop at the tap nearest the predicted lock voltage. The detector clear, the counter reset and the pump enable change on one reference edge, so the loop closes with almost no phase error. lock is asserted after 32 reference cycles in a row with lk clear and the divider count right.

Loss of lock (4 phase flags in 8 cycles, or a divider count off by 2 or more in a 32-cycle window) asserts lol and restarts the sequence from the search with the bias left on. A calibration is failed when its predicted lock voltage lies outside the lock window or its two counts differ by fewer than 8. It is retried once from the search. If it fails again, cal_fail is asserted, the loop is closed at the nearer end tap, and lock is asserted only if the detector finds lock.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 0.70 V ± 5% |
| Junction temperature | -40 to 125 °C |
| Reference | 250 MHz, a clean crystal oscillator with a -150 dBc/Hz floor |
| Output | 3.0 to 5.0 GHz, N = 12 to 20 |
| Tuning window | 0.20 to 0.50 V |
| Lock window | 0.3286 vdd to 0.6714 vdd |
| Wire load on every internal net | 0.15 fF |

The band and pump code are chosen at the temperature at which the sequence runs and are then held. Lock through a later change of the die's temperature is not covered by this release, so restart the sequence after one.

Every row below is judged at three corners. Resistors and capacitors are scaled together by the corner's passive factor.

| Corner | Process | Supply (V) | Temperature (°C) | Passives |
|---|---|---|---|---|
| tt | typical | 0.70 | 25 | × 1.0 |
| ss | slow | 0.665 | 125 | × 1.2 |
| ff | fast | 0.735 | -40 | × 0.8 |

## Specification

The table gives every row of the specification and the project's own rows at tt, ss and ff, with the least margin over the corners. A row marked model comes from the edge-by-edge model with the RTL, fitted to ngspice runs of every block's schematic at the corner. Run A of the loop bench has every block on transistors except the ring and divider, which are fitted. Run B is the whole crebs_top on transistors for ten reference cycles, preset on the band nearest mid-window for 5 GHz (band 3 at tt, 1 at ss and 5 at ff). A row judged at tt alone has no value at ss and ff. The four rows of the logic's OpenROAD flow come from its routed layout, timed at the flow's own slow and fast library corners in one run, so they stand in the tt column.

The logic bench ran 42 cases, and four of its slow closing cases at ss, those at N = 12, are listed misses (see the design note Slow closing at ss and N = 12). Their kept band would lock above the lock window, so the logic closes on the next faster band at tap 5 and locks inside the window 1.218 to 1.338 µs after reset release (logic bench in the CI run of commit 892650e, RTL around the model on the committed block fits of the schematic), but the cases ask for closing at tap 7. The row of the new mode's stretch lock time (1.1 µs) is missed at every corner, by 126 to 154 ns. The random jitter is an estimate from .noise and the ring's impulse sensitivity function, not a simulation of noise in time (see the design note Jitter estimate).

<!-- rows written by python3 -m benches.datasheet, do not edit by hand -->
| Row | Limit | tt | ss | ff | Least margin | Status | Run |
|---|---|---|---|---|---|---|---|
| Closed loop on transistors at N of 20 from preset codes and a 0.25 ns phase step: settled within 10 ps and held (typical corner) (`lock_transistors_typical`) | ≤ 300 ns | 180 |  |  | 120 (tt) | met | run A of the loop bench, schematic with the ring and divider fitted |
| Closed loop on transistors at N of 20 from preset codes and a 0.25 ns phase step: settled within 10 ps and held (every corner) (`lock_transistors`) | ≤ 300 ns | 180 | 164 | 160 | 120 (tt) | met | run A of the loop bench, schematic with the ring and divider fitted |
| Model against transistors on the response to a phase step (`model_agreement`) | ≤ 20 % | 3.867 | 3.13 | 5.386 | 14.61 (ff) | met | model against run A |
| Supply power at 5 GHz, locked (transistor loop run) (`power`) | ≤ 12 mW | 2.361 |  |  | 9.639 (tt) | met | run B of the loop bench, schematic |
| Worst setup slack at the slow and fast corners, 5% derate (OpenROAD flow) (`flow_setup`) | ≥ 0 ns | 0.2255 |  |  | 0.2255 (tt) | met | flow bench of the logic |
| Worst hold slack at the slow and fast corners, 5% derate (OpenROAD flow) (`flow_hold`) | ≥ 0 ns | 0.0232 |  |  | 0.0232 (tt) | met | flow bench of the logic |
| On-chip variation derate applied early and late (OpenROAD flow) (`flow_derate`) | ≥ 5 % | 5 |  |  | 0 (tt) | met | flow bench of the logic |
| Violations after detailed routing (OpenROAD flow) (`flow_routing`) | ≤ 0 | 0 |  |  | 0 (tt) | met | flow bench of the logic |
| Reference spur after trim, worst of nominal and mismatch seeds (detector and pump bench with the oscillator gain, transistors) (`reference_spur`) | ≤ -35 dBc | -76.1 | -75.41 | -72.92 | 37.92 (ff) | met | spur bench, schematic, ring gain from the ring's fit |
| Lock from reset with search and trim, new mode, every N from 12 to 20 (model) (`lock_new`) | ≤ 1.5 us | 1.23 | 1.226 | 1.262 | 0.238 (ff) | met | model with the RTL on block fits of the schematic |
| Lock from reset with search and trim, new mode, stretch (model) (`lock_new_stretch`) | ≤ 1.1 us | 1.23 | 1.226 | 1.262 | -0.162 (ff) | missed (stretch) | model with the RTL on block fits of the schematic |
| Lock from reset, fallback mode, N of 12, 16 and 20 (model) (`lock_fallback`) | ≤ 4 us | 3.522 | 3.53 | 3.554 | 0.446 (ff) | met | model with the RTL on block fits of the schematic |
| Fallback lock in a band covering the target: least margin of the locked tuning voltage inside the tuning window (model) (`fallback_band`) | ≥ 0 mV | 61.75 | 82.3 | 60.84 | 60.84 (ff) | met | model with the RTL on block fits of the schematic |
| Loop bandwidth after trim, least over N of 12 and 20 (model) (`bandwidth_low`) | ≥ 5.6 MHz | 7.638 | 7.038 | 8.411 | 1.438 (ss) | met | model with the RTL on block fits of the schematic |
| Loop bandwidth after trim, greatest over N of 12 and 20 (model) (`bandwidth_high`) | ≤ 10.4 MHz | 8.765 | 7.985 | 8.466 | 1.635 (tt) | met | model with the RTL on block fits of the schematic |
| Phase margin after trim, least over N (model) (`phase_margin`) | ≥ 55 deg | 61.6 | 61.01 | 60.24 | 5.238 (ff) | met | model with the RTL on block fits of the schematic |
| Integrated random jitter, 10 kHz to 125 MHz, estimate from .noise and the ring's impulse sensitivity function (model) (`jitter`) | ≤ 5 ps | 1.291 | 1.589 | 1.068 | 3.411 (ss) | met | model, with the schematic's .noise and impulse sensitivity (estimate) |
| Integrated random jitter, stretch (model) (`jitter_stretch`) | ≤ 4 ps | 1.291 | 1.589 | 1.068 | 2.411 (ss) | met | model, with the schematic's .noise and impulse sensitivity (estimate) |
| Wrong window decisions with the target count one or more counts either side of the count measured in the same run, N of 20 (search bench, transistors) (`search_window`) | ≤ 0 | 0 | 0 | 0 | 0 (tt) | met | search bench, schematic |
| Wrong window decisions with the target count one or more counts either side of the count measured in the same run, N of 12 (search bench at N of 12, transistors) (`search_window_n12`) | ≤ 0 | 0 | 0 | 0 | 0 (tt) | met | search_n12 bench, schematic |
| Lowest band, bottom of the tuning window (oscillator bench, transistors) (`range_low`) | ≤ 3 GHz | 2.159 | 2.066 | 2.329 | 0.6709 (ff) | met | vco bench, schematic |
| Highest band, top of the tuning window (oscillator bench, transistors) (`range_high`) | ≥ 5 GHz | 7.585 | 6.249 | 9.392 | 1.249 (ss) | met | vco bench, schematic |
| Least overlap of adjacent bands, as a share of the band's width (oscillator bench, transistors) (`band_overlap`) | ≥ 20 % | 56.85 | 52.32 | 54.25 | 32.32 (ss) | met | vco bench, schematic |
| Failed cases of the self-checking logic bench around the model (`logic_bench`) | ≤ 0 | 0 |  |  | 0 (tt) | met | logic bench (RTL around the model) and Icarus reset test |
| Cases run by the logic bench, one where calibration can't succeed among them (`logic_cases`) | ≥ 8 | 42 |  |  | 34 (tt) | met | logic bench (RTL around the model) and Icarus reset test |
| Outputs left unknown after reset (Icarus) (`logic_reset`) | ≤ 0 | 0 |  |  | 0 (tt) | met | logic bench (RTL around the model) and Icarus reset test |
| Run B on transistors: reference cycles without exactly N ring edges per divider period, ten cycles after the step (`count_errors`) | ≤ 0 | 0 | 0 | 0 | 0 (tt) | met | run B of the loop bench, schematic |
| Run B on transistors: cycles over 20 ps of error whose net pump charge pulls the wrong way or misses Icp times the error by more than 30% (`charge_errors`) | ≤ 0 | 0 | 0 | 0 | 0 (tt) | met | run B of the loop bench, schematic |
| Run B on transistors: worst |charge / (Icp times the error) - 1| over the cycles beyond 20 ps of error, printed with the charge offset fitted over them (loop.charge_offset_ps) (`charge_deviation`) | ≤ 30 % | 9.859 | 17.5 | 8.642 | 12.5 (ss) | met | run B of the loop bench, schematic |
| Loop gain fitted to run B against the model's (`gain_error`) | ≤ 10 % | 1.515 | 3.865 | 4.666 | 5.334 (ff) | met | model against run B |
| Model: settling into 10 ps after a 0.25 ns step at N = 12 and 20, with the trimmed pump current and 0.7 and 1.3 times it (`step_settle_gain`) | ≤ 300 ns | 236 | 280 | 184 | 20 (ss) | met | model with the RTL on block fits of the schematic |
| Model: loop bandwidth after trim at N = 12 and 20 with the pump current of each of eight mismatch seeds, least (`bandwidth_seeds_low`) | ≥ 5.6 MHz | 7.103 | 6.533 | 7.709 | 0.9331 (ss) | met | model, the seeds' pump currents from the schematic |
| Model: loop bandwidth after trim at N = 12 and 20 with the pump current of each of eight mismatch seeds, greatest (`bandwidth_seeds_high`) | ≤ 10.4 MHz | 9.193 | 8.239 | 8.933 | 1.207 (tt) | met | model, the seeds' pump currents from the schematic |
| Model: phase margin after trim at N = 12 and 20 with the pump current of each of eight mismatch seeds, least (`phase_margin_seeds`) | ≥ 55 deg | 61.2 | 60.6 | 59.95 | 4.953 (ff) | met | model, the seeds' pump currents from the schematic |
| Model: least distance of every locked vtune from the 0.20 to 0.50 V tuning window once the ring has drifted from the first search window to settled (nominal drift of codes 0 and 15 from the oscillator decks) (`drift_margin`) | ≥ 0 mV | 56.81 | 67.78 | 38.79 | 38.79 (ff) | met | model, drift from the vco bench's decks on the schematic |
| Code 15 at the bottom of the lock window (0.3286 vdd): the band plan's coverage of 3.0 GHz (`cover_low`) | ≤ 3 GHz | 2.185 | 2.088 | 2.37 | 0.6304 (ff) | met | vco bench, schematic |
| Code 0 at the top of the lock window (0.6714 vdd): the band plan's coverage of 5.0 GHz (`cover_high`) | ≥ 5 GHz | 7.433 | 6.085 | 9.346 | 1.085 (ss) | met | vco bench, schematic |
| Code 15 at the bottom of the lock window, highest of eight mismatch seeds (15 mV on every FinFET) (`cover_low_seeds`) | ≤ 3 GHz | 2.481 | 2.3 | 2.729 | 0.2712 (ff) | met | vco bench, schematic |
| Code 0 at the top of the lock window, lowest of eight mismatch seeds (15 mV on every FinFET) (`cover_high_seeds`) | ≥ 5 GHz | 7.231 | 5.95 | 9.104 | 0.9502 (ss) | met | vco bench, schematic |
| Ring at the first search window (ib_ring 40 reference cycles after en) against the ring at the bias diode's own level, codes 0 and 15 at the lock window's ends, worst of eight mismatch seeds (`bias_start_error`) | ≤ 0.5 % | 0.06168 | 0.1466 | 0.1201 | 0.3534 (ss) | met | vco bench, schematic |
| Ring's drift from the first search window to the settled bias (the header's gate leakage through the filter resistor), codes 0 and 15 at the lock window's ends, worst of eight mismatch seeds (`bias_drift`) | ≤ 2.5 % | 0.6812 | 1.341 | 0.2807 | 1.159 (ss) | met | vco bench, schematic |
| Fractional noise of the ring's current, worst from 1 to 125 MHz, ring held at its operating point (.noise) (`ring_current_noise`) | ≤ 12 ppb/rtHz | 9.248 | 11.21 | 7.718 | 0.7872 (ss) | met | ringnoise bench, schematic |
| Wrong divide ratios, N of 12 to 20, at the top in-band frequency (`divide_errors`) | ≤ 0 | 0 | 0 | 0 | 0 (tt) | met | divider bench, schematic |
| Prescaler modulus control from the pck edge, at the top in-band frequency (`mc_delay`) | ≤ 300 ps | 103.6 | 132.6 | 93.24 | 167.4 (ss) | met | divider bench, schematic |
| Wrong divide ratios, N of 12 to 20, and wrong search counts at the ring's highest frequency (`divide_errors_fast`) | ≤ 0 | 0 | 0 | 0 | 0 (tt) | met | divider_fast bench, schematic |
| Prescaler modulus control from the pck edge, at the ring's highest frequency (`mc_delay_fast`) | ≤ 300 ps | 102.9 | 132 | 92.79 | 168 (ss) | met | divider_fast bench, schematic |
| Counter bits or window flop that change while the clock is stopped for 16 ns, at the corner and at 125 C (`count_hold`) | ≤ 0 | 0 | 0 | 0 | 0 (tt) | met | divider_hold bench, schematic |
| Wrong counts before and after the reload in the hold runs (`hold_count`) | ≤ 0 | 0 | 0 | 0 | 0 (tt) | met | divider_hold bench, schematic |
| Hold divider from hold rising to tap 7 within 1 mV, into the loop filter (`hold_settle`) | ≤ 40 ns | 19.5 | 30.03 | 11.85 | 9.97 (ss) | met | search bench, schematic |
| Phase flag wrong at the next reference edge, errors of both signs of 100 ps stay clear and of 200 ps are flagged (`phase_flag`) | ≤ 0 | 0 | 0 | 0 | 0 (tt) | met | pump bench, schematic |
| Up and down current mismatch, vtune from 0.2 to 0.5 V, trimmed code (`pump_match`) | ≤ 2 % | 0.2884 | 0.947 | 0.223 | 1.053 (ss) | met | pump bench, schematic |
| Spread (sigma) of the pump current at code 33 over eight mismatch seeds, 15 mV on every FinFET of the bias cell, detector and pump (`pump_spread`) | ≤ 5 % | 4.107 | 3.528 | 4.18 | 0.8197 (ff) | met | pump bench, schematic |
| Worst up/down mismatch of a mismatch seed at code 33; the spur bench's worst seed stays far below the reference_spur row at half this (`pump_seed_match`) | ≤ 20 % | 10.8 | 12.04 | 10.73 | 7.956 (ss) | met | pump bench, schematic |
| Worst up or down bit weight against 2^k units, the unit being the sum of the six bits over 63, vtune from 0.20 to 0.50 V (`dac_bits`) | ≤ 30 % | 2.991 | 14.26 | 2.192 | 15.74 (ss) | met | dac bench, schematic, from its own pump runs |

Run: CI run of commit 892650e.
<!-- end of the rows -->

## Search modes

The table sets the new mode and the fallback mode with both windows side by side at every corner. Each line holds the four divider start phases at one N. The band error is the chosen band less the band whose lock voltage for N × 250 MHz lies nearest the centre of the lock window (vdd/2). The search end and the lock time are counted from reset release, and both include the three register writes and the 40-cycle bias step.

<!-- search modes written by python3 -m benches.search_modes --table, do not edit by hand -->
| Corner | N | Mode | Band | Centre band | Band error | Locked vtune (V) | Search ends (µs) | Lock (µs) |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | new | 12 | 11 | +1 | 0.407 | 0.474 | 1.230 |
| tt | 12 | fallback 80 | 12 | 11 | +1 | 0.407 | 1.498 | 2.254 |
| tt | 12 | fallback 160 | 12 | 11 | +1 | 0.407 | 2.778 | 3.534 |
| tt | 16 | new | 7 | 6 | +1 | 0.422 | 0.474 | 1.218 |
| tt | 16 | fallback 80 | 7 | 6 | +1 | 0.422 | 1.498 | 2.242 |
| tt | 16 | fallback 160 | 7 | 6 | +1 | 0.422 | 2.778 | 3.522 |
| tt | 20 | new | 4 | 3 | +1 | 0.438 | 0.474 | 1.218 |
| tt | 20 | fallback 80 | 4 | 3 | +1 | 0.438 | 1.498 | 2.242 |
| tt | 20 | fallback 160 | 4 | 3 | +1 | 0.438 | 2.778 | 3.522 |
| ss | 12 | new | 10 | 9 | +1 | 0.409 | 0.474 | 1.222 |
| ss | 12 | fallback 80 | 10 | 9 | +1 | 0.409 | 1.498 | 2.250 |
| ss | 12 | fallback 160 | 10 | 9 | +1 | 0.409 | 2.778 | 3.530 |
| ss | 16 | new | 4 to 5 | 4 | +0 to +1 | 0.338 to 0.418 | 0.474 | 1.218 |
| ss | 16 | fallback 80 | 5 | 4 | +1 | 0.418 | 1.498 | 2.242 |
| ss | 16 | fallback 160 | 5 | 4 | +1 | 0.418 | 2.778 | 3.522 |
| ss | 20 | new | 1 | 1 | +0 | 0.324 | 0.474 | 1.218 |
| ss | 20 | fallback 80 | 1 | 1 | +0 | 0.324 | 1.498 | 2.242 |
| ss | 20 | fallback 160 | 1 | 1 | +0 | 0.324 | 2.778 | 3.522 |
| ff | 12 | new | 15 | 13 | +2 | 0.433 | 0.474 | 1.230 |
| ff | 12 | fallback 80 | 15 | 13 | +2 | 0.433 | 1.498 | 2.254 |
| ff | 12 | fallback 160 | 15 | 13 | +2 | 0.433 | 2.778 | 3.534 |
| ff | 16 | new | 9 | 8 | +1 | 0.419 | 0.474 | 1.262 |
| ff | 16 | fallback 80 | 9 | 8 | +1 | 0.419 | 1.498 | 2.286 |
| ff | 16 | fallback 160 | 9 | 8 | +1 | 0.419 | 2.778 | 3.566 |
| ff | 20 | new | 6 | 5 | +1 | 0.439 | 0.474 | 1.218 |
| ff | 20 | fallback 80 | 6 | 5 | +1 | 0.439 | 1.498 | 2.246 |
| ff | 20 | fallback 160 | 6 | 5 | +1 | 0.439 | 2.778 | 3.526 |

| Corner | Block fits (CPU-s) | Logic runs (CPU-s) | Whole run (CPU-s) | Wall (s) |
|---|---|---|---|---|
| tt | 280 | 9 | 288 | 288 |
| ss | 231 | 11 | 242 | 242 |
| ff | 392 | 11 | 403 | 403 |

Run: `make search-modes` on commit a8570aa with local changes, model with the RTL on block fits of the schematic at each corner. Search end and lock are the latest of the four start phases.
<!-- end of the search modes -->

Both modes choose the same band at every corner and N, except at ss and N = 16, where the new mode chose band 4 at one start phase of four and band 5 at the others. Band 4 there locks at 0.339 V and band 5 at 0.418 V, so the target lies on the edge of one search count. The chosen band is mostly one code slower than the band nearest the centre. This is expected, because the search holds the divider at tap 7 (0.8 of the tuning window) and keeps the slowest band that still reaches the target there, so the loop locks in the upper part of the window. At ff and N = 12 the search chose code 15, the slowest band, two codes from the centre. Every locked vtune stays inside the lock window.

The search time does not depend on the corner or N, because every window is a fixed count of reference cycles. The new mode ends its search 1.02 µs before the fallback mode with 80-cycle windows and 2.30 µs before it with 160-cycle windows. The trim, closing and lock detection then take 0.74 to 0.79 µs in every mode. The new mode's worst lock, 1.262 µs at ff and N = 16, is within the 1.5 µs row, and the fallback mode's worst, 3.566 µs with 160-cycle windows at ff and N = 16, is within the 4 µs row. The lock_fallback row runs the fallback mode at one start phase only, so its figure can lie below the worst over four phases given here.

You run the table with `make search-modes` (`-j2` runs two corners side by side). Each corner makes its own block fits in `build/search-modes/CORNER/` and runs the 36 cases there, and the last step writes the table above. Its cost goes on the block fits, 231 to 392 CPU-s a corner, against 9 to 11 CPU-s for the logic runs. The run above used the circuits, logic and benches of commit a8570aa, whose logic runs the pump at twice its code from the closing until the lock detector's twelfth clean cycle. Its local changes were in documents only. It took 15.7 CPU-minutes and 6.8 minutes of wall time with three corners at a time (`-j3`), beside one model bench run, on an idle 8-core machine at a one-minute load average of 0.1 to 2.3.

## Power

The budget is given at 5 GHz. No run measures the analog blocks one by one, so the measured figures are those of the runs that hold them.

| Block | Budget (mW) | Measured at tt (mW) | Run |
|---|---|---|---|
| Ring and bank | 1.5 | 2.14, ring and buffer together | vco bench at tt on commit 738ece9, band 3 at mid window, schematic |
| Output buffer | 0.3 | | with the ring |
| Prescaler | 0.3 | not measured alone | |
| Programmable counter | 0.2 | not measured alone | |
| PFD, pump and bias | 0.1 | not measured alone | |
| Control logic | 0.3 | 0.174 in lock at the flow's fast corner (0.113 at its slow one) | flow bench, routed layout with its parasitics, activity from a gate-level simulation of the locked logic (doc/notes/flow.md) |
| Whole IP | 2.7 (limit 12) | 2.36 on band 3 without the logic, 2.53 with the logic's power in lock at the flow's fast corner | run B of the loop bench, schematic, CI run of commit 47ba1ea, and the flow bench of the same run |

Run B drew 1.54 mW at ss on band 1 and 3.76 mW at ff on band 5 in the same CI run. At N = 20 the search keeps band 4 at tt and band 6 at ff (section Search modes), which lock higher in the tuning window with more header current and draw more than these figures. At ss it keeps band 1, as run B does. The power row's limit applies at tt only.

## Plots

![Tuning curves](plots/tuning_curves.png)

The tuning curves of every band at tt (schematic) are drawn by `python3 -m benches.vco --plot --corner tt`, which `make plots` runs. The plot above comes from that command on commit 738ece9, whose circuits are those of commit 4d6d6e6, and its figures agree with the CI run to the printed digits. It took 426 CPU-s.

![Lock transient](plots/lock_transient.png)

The whole transistor loop's response to a 0.25 ns phase step at tt and N = 20 (schematic) is drawn by `make lock`. The plot comes from the tt run of `make lock-all` on commit f3ef465, redrawn with `python3 -m benches.loop --replot build/run/loop/tt/whole --corner tt`. That run takes 27 to 30 CPU-minutes with its fits.

![Phase noise by source](plots/phase_noise.png)

The phase noise of each source at the worst jitter estimate (ss, N = 20) is drawn by `python3 -m benches.model --noise-plot --corner ss` (model, with the schematic's .noise), here on commit 738ece9 in 365 CPU-s. The estimate is 1.71 ps, as in the CI run. The reference is taken as the clean crystal of the operating conditions.

![Bandwidth over seeds](plots/bandwidth_seeds.png)

The loop bandwidth after trim at N = 12 and 20, with the pump current of each of eight mismatch seeds, is drawn by `make bandwidth-seeds` on commit 738ece9 (model, the seeds' pump currents from the schematic). The dotted lines are the 5.6 and 10.4 MHz rows. Each corner makes its own block fits, and every trim that the four start phases give is plotted, so N = 12 has two trims at tt and three at ss. The run gave 7.40 to 9.27 MHz at tt, 6.77 to 8.35 MHz at ss and 8.08 to 8.97 MHz at ff, as the CI run of commit 4d6d6e6 did, and took 258, 242 and 386 CPU-s, of which the block fits took 190, 170 and 319.

## Redrawing the tables

The rows are written by `make datasheet DATASHEET_RUN='...'` from `build/signoff/crebs/spec/values.csv`, which a whole sign-off run leaves. Set `DATASHEET_VALUES` to take another run's file, and name that run in `DATASHEET_RUN`. The search modes are written by `make search-modes`, and the seed plot by `make bandwidth-seeds`.
