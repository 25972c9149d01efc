Design review
=============

The plan was reviewed against the specification before design work began, and again later from the
plan and the specification alone. Rows R23 to R30 come from reading the notes and figures of the first
attempt at the layout stage, which was taken out again, and from working the plan's changes after it
through at the corners. R31 and R32 come from the landing of the layout stage, its shared runs and its
first runs at the crossings of the specification's ranges. R33 to R39 come from reading every netlist
against the crossings, after three crossing mends had been taken out on moved mismatch draws. Each row is a case worked through the plan that broke it, with its
severity, the change made, and the test or run that covers it. The last column says whether that
test exists yet. A test marked "not built" stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bank was sized at the tuning window's edges, but the search judges bands at tap 7. At ss,
       N = 20, code 0 reached only 4.71 GHz at tap 7 and the search raised ``cal_fail``. At ff,
       N = 12 to 14, code 15 ran at 3.69 GHz at tap 7.
     - high
     - The bank is sized at the lock window. Code 15 must reach 3.0 GHz at or above its bottom and
       code 0 must reach 5.0 GHz at or below its top, at every corner. ``cal_fail`` comes only from
       the predicted lock voltage or a trim difference under 8 counts.
     - vco bench rows ``cover_low`` and ``cover_high``, and ``cover_low_seeds`` and
       ``cover_high_seeds`` over eight mismatch seeds (exist). Logic bench cases
       ``end_band_ss_n19``, ``end_band_ss_n20`` and ``end_band_ff_n12`` to ``end_band_ff_n14`` with
       ``cal_fail`` low and vtune in the lock window (exists).
   * - R2
     - A 0.5 ns phase step with a 10 ps settle band took 336 ns at ss with the trim 24% low, over the
       300 ns row.
     - high
     - The loop bench steps 0.25 ns. The pump current is set for an exact 8 MHz crossover.
     - ``loop.settle_ns`` from run A at every corner (exists). Model phase steps at the trimmed gain
       and ±30%, project row ``step_settle_gain`` from ``model.step_settle_ns`` (exists).
   * - R3
     - A counter rated only for the N = 20 rate drops counts when acquisition overshoots, and the loop
       then runs to the rail.
     - high
     - The prescaler and counter divide correctly at the ring's highest frequency (code 0, vtune at
       vdd) at every corner.
     - divider bench row ``divide_errors`` (exists). Logic bench case late_restart_ss_n20, the
       divider restarted 4 ns late at ss and N = 20 (exists, passes).
   * - R4
     - N = 12, 16 and 20 all have S = 0, so no bench ran the divide-by-5 path. A slow mc path at N = 19
       or a glitch at N = 15 divides wrongly while lock is still declared.
     - medium
     - The mc path switches within 300 ps of the pck edge at ss.
     - divider bench rows ``divide_errors`` over N = 12 to 20 and ``mc_delay`` (exists).
   * - R5
     - One window per band can fail a correct circuit near a threshold, and can pass a counter whose
       terminal state is one off.
     - medium
     - The search bench measures the expected count x in the same run, and requires loads of x - 1
       to read fast and x + 1 to read slow.
     - search bench rows ``search_window`` (N = 20) and ``search_window_n12`` (exists). Planted
       terminal-decode fault ``counter_terminal_decode``, caught by the divider bench's hold runs (hold_count).
   * - R6
     - A write to N or the mode during the sequence mixes targets and leaves the loop unlocked with
       nothing to restart it.
     - medium
     - Registers are latched at start. A write while busy or locked restarts from the hold step, and
       a failed calibration is retried once.
     - Logic bench cases ``n_in_window2``, ``mode_in_window3``, ``n_while_locked`` and
       ``reset_in_trim`` (exists).
   * - R7
     - Windows of 8 (new) or 40 (fallback) cycles make one count worth 125 MHz, and a band one count
       off locks outside the lock window at ff.
     - medium
     - Only windows of 16 or 32 (new) and 80 or 160 (fallback) cycles are offered.
     - Logic bench cases ``window_ff_n13`` to ``window_ff_n16`` in every window setting, locked
       vtune inside the lock window (exists).
   * - R8
     - A loosely built transistor loop takes 30 to 60 CPU-minutes a corner and would time out.
     - medium
     - A lean counter, a 4 ps step cap, a 0.25 ns step and a short run. The CPU time is measured on a
       short piece first, and the two-run form is used at any corner still over 30 minutes.
     - CPU time recorded in ``doc/notes/loop-cpu.md`` (exists).
   * - R9
     - Single-device current sources give Icp a sigma near 33% under mismatch, which the gain trim
       can't see.
     - medium
     - Every current-defining device is built from repeated one-fin instances, and bit k of the DAC
       is 2^k unit cells. The pump bench's own mismatch run showed that this is not enough: one-fin
       units at 1.25 µA run in weak inversion and sigma(Icp) was 26.6% at tt. A revision with
       ratio-matched source degeneration in every current group gives 3.0 to 3.1%, and it is in the
       design with the detector outputs that R24 matched.
     - Pump bench rows ``pump_spread`` (sigma(Icp) over eight seeds, at most 5%) and
       ``pump_seed_match`` (exist, 3.0 to 3.1% and 9.1 to 9.9%). Spur bench ``reference_spur`` over
       nominal and eight seeds (exists). Model bench rows ``bandwidth_seeds_low``,
       ``bandwidth_seeds_high`` and ``phase_margin_seeds`` with each seed's pump current (exist).
   * - R10
     - Closing from up to 2.8% frequency error with the divider at an arbitrary phase takes up to
       412 ns against a 328 ns budget.
     - medium
     - The divider restarts on the reference edge that enables the pump. The budget is taken from
       2.8%.
     - model bench ``lock_new_us`` at ss over four divider start phases (exists). Logic bench cases
       slow_close_ss with the bandwidth 24% low and the band one search count slow at tap 7, at
       N = 12 and 20 and four restart phases (exist). N = 20 passes, locking 1.330 to 1.342 µs
       after release. At N = 12 the kept band would lock above the lock window, so the logic closes
       on the next faster band at tap 5 and locks inside the window 1.270 to 1.290 µs after release.
       The case requires tap 7, so it still misses and is listed in signoff/pending (logic bench on
       commit 6e23fff, model with the RTL).
   * - R11
     - A TSPC counter stopped for the trim read holds its state on floating nodes. At the fast
       process and 125 °C a bit can leak over in 8 to 16 ns and corrupt the trim count.
     - medium
     - Counter bits and the window flop hold their state statically while the clock is stopped.
     - divider bench row ``count_hold``, stopped 16 ns at the corner and at 125 °C (exists).
   * - R12
     - A phase flag that is only a pulse during the up or down pulse is never high at a reference
       edge, so the logic declares lock with a 1 ns error.
     - medium
     - ``lk`` is a level latched once per comparison and stable across the next reference edge.
     - pump bench row ``phase_flag``, with errors of both signs of 100 ps clear and of 200 ps flagged
       (exists).
   * - R13
     - The lock window was stated in volts while the logic measures only ratiometric taps. At
       0.665 V and N = 20 a lock at 0.46 V reads as 0.484 V, fails the calibration twice and takes
       2.2 µs.
     - medium
     - The lock window is 0.3286 vdd to 0.6714 vdd for both the bank and the logic.
     - vco rows ``cover_low`` and ``cover_high`` at the ratiometric window (exists). The logic's
       window check in tap units, exercised by the logic bench's end-band cases (exists).
   * - R14
     - A model agreement figure normalised by the output phase passes a model with twice the loop
       gain (9% against 43%).
     - medium
     - The response is the phase error at the detector less its settled value, normalised by the RMS
       of that same error.
     - ``model.compare.agreement_pct`` and its doubled-gain test (exists).
   * - R15
     - The detector can't be cleared and the prescaler has no reset, so the loop can close with
       almost a whole reference period of phase error after the trim.
     - medium
     - The detector has a ``clr`` input held through search and trim, and the prescaler is reset with
       the counter.
     - Loop bench closing from reset states (exists). Logic bench check of the one-edge handover in
       every case (exists).
   * - R16
     - Run B as first planned (a 50 ps start, the pump's charge judged in every one of ten cycles)
       fails a correct loop. The loop crosses zero near cycle 8 and settles to -2.2 ps, so near the
       crossing the net charge follows the static offset and not the error.
     - high
     - Run B takes the same 0.25 ns step. The ring-edge count is judged in all ten cycles, and the
       charge's sign and size (within 30% of Icp times the error) only where the error exceeds 20 ps.
     - loop bench figures ``count_errors`` and ``charge_errors`` with their measurement tests.
   * - R17
     - The 20% agreement admits loop gains from 0.785 to 1.30 times the model's. Run A also shares
       the model's ring and divider fit, so it can't see either error.
     - high
     - The model is also compared with run B, and the loop gain fitted to run B must agree with the
       model's within 10% (project row ``gain_error``). The specification's 20% row stays.
     - loop bench figure ``gain_error_pct`` and its test with a gain 1.3 times off.
   * - R18
     - A stand-in whose divider edge starts within one time step of a threshold moves by a whole
       step, so a large step cap quantises the edge against a 10 ps band.
     - high
     - The stand-in's fdiv is a continuous function of the integrated phase with a defined 10 ps
       edge into a small capacitor, and the step cap between edges can be 50 ps.
     - Run A against a 2 ps run at tt, ss and ff, recorded in ``doc/notes/loop-two-run.md``.
   * - R19
     - With the measured bench times the CI sums to 270 to 310 CPU-minutes, at least 34 minutes on
       8 cores before faults.
     - medium
     - Each bench is budgeted from its measured time, long benches are split so that they run side
       by side, the circuit fault is aimed at the divider bench, and the whole CI is held under
       280 CPU-minutes.
     - Per-bench CPU times from the sign-off report, recorded in ``doc/notes/ci-time.md``.
   * - R20
     - A 32-cycle new-mode window takes the new-mode lock to 1.61 µs at ss, over the 1.5 µs row.
     - medium
     - The new-mode window is fixed at 16 cycles. The window register sets only the fallback window
       (80 or 160).
     - model bench ``lock_new_us`` and ``lock_fallback_us`` at both fallback windows.
   * - R21
     - Eight cycles after the move to tap 0 are shorter than the hold divider's 34.9 ns settling at
       ss, so the second trim count starts on a moving vtune.
     - medium
     - Every tap change is followed by 10 reference cycles (40 ns).
     - Logic bench check of the wait after each tap change, and model bench ``lock_new_us`` at ss.
   * - R22
     - The ring's fixed current comes from one-fin devices on an unfiltered divider and is mirrored
       50 times into the ring, about 3.2e-7 /√Hz of the ring's current at tt, roughly 10 to 25 ps
       of jitter against the 5 ps row.
     - high
     - The ring's current path is designed for noise, with its fixed part filtered well below the
       loop bandwidth and kept apart from the tuning path. The fractional noise of the ring's current
       is held to 12 ppb/√Hz from 1 to 125 MHz.
     - ringnoise bench row ``ring_current_noise`` at every corner (exists, met: 9.25, 11.23 and
       7.72 ppb/√Hz at tt, ss and ff). Model bench ``jitter_ps``, the estimate from the ring's
       impulse sensitivity function and .noise at every corner (exists).
   * - R23
     - The start-up boost charges the ring's bias filter (3.5 MΩ and 15 pF, about 50 µs) through
       copies of the diode and its units 200 times their size. With 15 mV on every instance the
       copies settle away from the diode, so the ring moved by up to 18.5% (ff, code 15, seed 1)
       between the boosted state, in which the search runs, and the settled one, 50 to 250 µs after
       lock. The locked vtune then walks 0.1 to 0.17 V in a 0.24 V lock window.
     - high
     - The precharge must end at the level that the diode itself sets, for example with the filter
       resistor bypassed after a coarse boost so that the diode finishes the charge. The bias step
       lasts until the ring is within 0.5% of its settled frequency at the first search window, in a
       budget of 40 cycles. The sequencer waits 40 cycles. The filter resistor is now bypassed until
       a timer opens it inside the step, so the diode itself settles the 15 pF
       (``doc/notes/ring-bias-boost-mismatch.md``).
     - vco bench figure of the ring's drift from the first window to settled, worst of eight seeds at
       codes 0 and 15, the project row ``bias_drift`` at every corner (exists). The vco bench takes the
       worse of the first-window and settled states into ``cover_low_seeds`` and
       ``cover_high_seeds``. Model bench ``lock_new_us`` with the 40-cycle bias step (exists).
   * - R24
     - Run B's charge check sat at 29.5% against 30% at tt on the present pump, and the degenerated
       pump gave one cycle over 30% at ss. Near 20 ps of error the charge's deviation is the pump's
       static phase offset over the error, so a few ps of skew between the up and down paths decide
       the row.
     - medium
     - The detector's inverted outputs now keep pace with its direct ones, because the first inverter
       of each inverted path has the output driver's size. The row keeps its 20 ps and 30%
       (``doc/notes/pump-charge-offset.md``).
     - loop bench ``charge_errors`` and the project row ``charge_deviation`` at every corner (exist,
       0 errors and 18.3%, 12.9% and 4.7% at tt, ss and ff, loop bench runs of the degenerated pump,
       schematic).
   * - R25
     - signoff starts bench points in the order of the rows that need them, so the loop bench, the
       longest at 16 CPU-minutes a corner, started after the oscillator, search and model points.
       With the spur bench, the oscillator seeds and the jitter estimate, the first attempt's partial
       CI pointed at about 310 CPU-minutes, over the 280 CPU-minute budget.
     - medium
     - The locked file lists the longest benches' rows first, which is done (the loop bench's rows
       lead it). Nominal runs simulate each group of identical FinFET units as one instance with m
       set. Identical runs of a corner were shared between benches for a while and are no longer,
       because each bench must make the runs it reads (R31). The search benches
       aim their band probes at the predicted band, each spur seed starts its second search from its
       own first null, and the pump DAC fault reruns the short DAC bench instead of the model bench.
       A start predicted from a seed's DC pump currents missed the null by 45 and 52 ps and was left
       out, and no looser step of the search windows kept their counts within 0.02.
     - Per-bench CPU times of a clean-clone CI run, recorded in ``doc/notes/ci-time.md``, with the
       whole CI under 280 CPU-minutes (met: the clean-clone run of commit 4d6d6e6 on an idle machine
       took 198.5 CPU-minutes and 28.7 minutes of wall time, with no run shared between benches).
       The run of commit e535166 on a loaded machine had taken 401 CPU-minutes and 62.6 minutes.
   * - R26
     - With the filter resistor bypassed, the present diode (1/59 of the header, degenerated by
       1.82 kΩ) settles 15 pF with a time constant of about 74 ns at tt and 132 ns at ss. From the
       coarse errors of the first attempt (16.1%, 9.3% and 18.5% at tt, ss and ff) a 160 ns step
       leaves 2.2%, 3.2% and 0.7% against 0.5%. Reaching 0.5% would take 68 cycles at tt and 102
       at ss.
     - high
     - The diode's conductance and the coarse boost's accuracy are to be sized for the 40-cycle step,
       for example the diode and its units near 100 µA in repeated one-fin instances and boost copies
       built from repeated instances. The step is not lengthened. The diode and units are now 96 µA
       in repeated one-fin instances, and the boost copies are 67 times their size, built from as
       many instances as the parts they copy.
     - vco bench figure of the ring's error at the first window against the diode's own level, worst
       of eight seeds, at most 0.5%, the project row ``bias_start_error`` at every corner (exists,
       0.16%, 0.21% and 0.16% at tt, ss and ff on the schematic, CI run of commit 47ba1ea with the
       squared bypass edge, and 0.460% with fast passives on slow transistors,
       ``doc/notes/crossings-bias.md``).
   * - R27
     - After the bypass opens, the header's gate leakage through 3.5 MΩ lifts ib_ring by 1.4 mV at
       tt and up to 3.7 mV at ss. Even nominal devices then drift 0.7% (tt) and 1.4% (ss) from the
       first window to settled, so one 0.5% bound on that drift can't be met.
     - high
     - Two bounds: 0.5% at the first window against the diode's own level, and 2.5% for the slow
       drift to settled, with the locked vtune still inside the tuning window after that drift at the
       worst trim.
     - vco bench figures for both bounds and the model bench figure of the least vtune margin after
       the drift, project row ``drift_margin`` (exist; drift 0.71%, 1.41% and 0.27%, margin 57 and
       39 mV at tt and ff, CI run of commit 47ba1ea, schematic and model).
   * - R28
     - The slowest closing measured (ss, N = 12, crossover 24% low, band one search count slow)
       took 1.378 to 1.390 µs with 16 cycles of bias and hold. A 40-cycle bias step brings it to
       1.474 to 1.486 µs, any bias step over 43 cycles breaks the 1.5 µs row there, and R26's 102
       cycles would take the model's lock at ss to about 1.59 µs.
     - high
     - The bias step is capped at 40 cycles including the hold settling, and its accuracy comes from
       the diode's conductance (R26). The sequencer has the 40-cycle step. To win the time back, the
       pump runs at twice its trimmed code from closing to lock, the tap 7 count is read while the
       divider moves to tap 0, and the closing tap is taken on the edge that reads the tap 0 count.
     - Logic bench cases slow_close_ss and model bench ``lock_new_us`` at ss, with the 40-cycle step
       (exist). The slow closing cases at N = 20 lock 1.330 to 1.342 µs after release and pass. The
       cases at N = 12 are listed misses (see R10).
   * - R29
     - The per-cycle charge check fails a correct pump that carries a constant charge offset. Run B
       of the present pump carried 0.20 to 0.25 fC more than Icp times the error in every cycle at tt
       (an offset of 7 to 9 ps) and passed only because its smallest judged error was 30.1 ps
       (29.5%). The model and run A put that cycle at 24 to 26 ps, where the same offset gives 34 to
       37%.
     - medium
     - The row keeps its per-cycle form, 20 ps and 30%, because a fitted slope would ease a gate. The
       bench is to print the fitted offset beside the worst deviation, and the design is to find and
       shrink the offset (leakage into vtune and vc1, up and down mismatch over the reset pulse,
       switching charge). The offset came from the pump's steering switches, which broke before
       they made because the detector's inverted outputs lagged, and the matched outputs halved it.
     - loop bench ``charge_errors`` at every corner with the worst deviation and the fitted offset
       printed (exist, +4.0, +3.6 and +1.8 ps at tt, ss and ff).
   * - R30
     - search_n12 held only a project row, so its points started after every locked row's and set the
       CI's wall time with them. 280 CPU-minutes is at least 35 minutes on 8 cores before the faults
       run, so a 30-minute wall time can't be met inside that budget.
     - low
     - The locked file holds the N = 12 search row (``search_window_n12``) beside ``search_window``,
       which is done. Each landing records the CI's wall time with its CPU-minutes.
     - Clean-clone CI run with per-bench CPU time and the wall time, recorded in
       ``doc/notes/ci-time.md`` (exists for commits 0db5105, 13c592a, 87bad7c, e535166 and 4d6d6e6).
   * - R31
     - The model, loop, dac and both search benches read each other's ngspice runs from
       ``build/shared``, keyed by the deck's text, and a bench waited on a file lock while another made
       a run. Each bench point is judged as its own measurement, so a figure then depended on another
       bench's run, its timing and its half-written files, and a fault's rerun in a copy could read
       results that it did not make.
     - high
     - ``spice/shared.py`` and ``build/shared`` are removed. Every bench makes the runs it reads in
       its own run folder, the block fits of the model, loop and dac benches and the band probes of
       both search benches included. The merged FinFET units of nominal runs stay.
     - pytest ``test_bench_makes_every_run_it_reads``: the dac bench on an empty folder runs each
       pump sweep that its figures come from inside that folder and writes nothing else under
       ``build/`` (exists). Clean-clone CI run recorded per bench in ``doc/notes/ci-time.md`` (exists
       for commit 4d6d6e6, every figure of the README's table the same as with the shared runs).
   * - R32
     - At slow and cold (ss, 0.665 V, -40 °C) the oscillator bench stops at code 12 because a
       2.5 ns segment of the tuning sweep holds two ring edges, so no figure of codes 12 to 15 exists
       there. At the same crossing the pump's flag transient finds no operating point at
       ``xbias.enb``, and with slow passives on fast transistors the bias run of seed 2 finds none at
       ``en``. A stopped run is neither met nor missed.
     - high
     - Each stopped run is to be traced to the bench or the circuit and mended, for example by a
       segment sized from the slowest band's period, an operating point reached by a ramped supply
       or a held enable, or a circuit change. The case is then kept as a row or listed. The
       oscillator's stop was the bench's: the ring runs at 1.83 GHz in code 12 at 0.20 V, and a
       1.5 ns window is sure of three edges only above 2 GHz. A window with fewer than three edges
       now opens 0.5 ns earlier, and a seed's settled or forced run that finds no operating point
       runs again with ``en`` set to vdd at the start. The same repeat carries the oscillator's run
       at slow passives on fast transistors through. The detector's stop at slow and cold is mended
       with slvt devices outside its reset path, and a keeper now holds its timer's start node. The
       pump bench there stops at the flag transient again with the bias cell's squared bypass edge,
       and with slow passives on fast transistors at seed 3's trim DC run (weak node vbne in
       crebs_cp, not mended in the tree).
     - ``make crossings``, recorded in ``doc/crossings.md``, with figures at every crossing and no
       stopped run (not met yet in the run of commit 47ba1ea: the pump's stopped runs at slow and cold
       and with slow passives on fast transistors stand as ``crossing-*`` rows in
       ``signoff/pending``). The oscillator bench at slow and cold on commit c8f24d6 and at
       slow passives on fast transistors on commit e8ea428 meets every row
       (``doc/notes/crossings-ring-cold.md``, ``doc/crossings.md``). pytest
       ``test_slow_segments_are_read_over_the_wider_window``,
       ``test_stopped_or_too_slow_segment_still_fails``, ``test_slow_seed_is_read_over_the_wider_window``
       and ``test_held_run_without_operating_point_runs_again`` (exist).
   * - R33
     - The pump's gate-line switches passed mid-rail bias levels through one device: vbn (0.434 V at
       ss and -40 °C) through two nmos_lvt switches in series with 0.23 V of drive, and ib_pump
       (0.254 V) through pmos_lvt switches with 0.254 V. Both sat in weak inversion beside an off
       pull-down, so each gate line's level was a leakage ratio, and seeded trim DC runs at slow and
       cold, at ff and with slow passives on fast transistors found no operating point on vbne.
     - high
     - Every switch that passes ib_pump or vbn is a transmission gate: the lvt device stays as one
       half and a one-fin slvt device of the other type is the second half, which stays above
       threshold by 0.12 to 0.15 V at 0.665 V and -40 °C with 3σ of mismatch. On-resistance there
       fell from 0.4 to 1.3 MΩ to under 18 kΩ. The firm gate lines showed a 1 to 5 mV offset of the
       replica's x against vtune from unequal mirror lengths, so the replica amplifier's outputs now
       have the length of their diodes (``doc/notes/pump-switch-levels.md``).
     - pump bench at tt, ss, ff and the four crossings over eight seeds, and the dac bench at tt, ss
       and ff (exist, ``doc/crossings.md``). The old switches on the new draws stopped at seed 8's
       trim DC run at ff, and the transmission gates run all eight seeds there.
   * - R34
     - The hold divider's tap switches were nmos_slvt alone, sized for 170 Ω at ss and 125 °C. At tap 7
       (0.418 V at 0.665 V) the gate drive was 0.247 V, hold_settle at ss was 35.0 ns against 40 ns,
       and at slow and cold 36.3 ns on nominal devices, with no seed run there.
     - medium
     - Taps 4 to 7, whose nmos overdrive at slow and cold with 3σ of mismatch is 8 to 81 mV, are
       transmission gates. Each pmos half is two devices in series (slvt on the ladder side, lvt on
       the vc1 side) with an nmos clamp on their midpoint while the tap is off, because one pmos would
       leak from the released ladder into the filter. Taps 0 to 3 keep 106 to 179 mV of overdrive and
       stay nmos alone. Each upper tap measures 164 Ω at slow and cold with every device 45 mV slow,
       against 198 to 493 Ω before (``doc/notes/hold-divider-tap-switches.md``).
     - search bench ``hold_settle`` and both search rows at tt, ss, ff and every crossing (exist):
       hold_settle 29.7 ns at slow and cold, 30.0 ns at ss (search bench on the branch's commits
       36f0105 and 699073c, schematic). A first probe at slow and cold with tap 7's devices 45 mV slow
       gave 36.3 ns (design run, recorded in the note).
   * - R35
     - The ring bias's filter bypass opens on an RC timer of 160 ns times rscale times cscale, which
       spreads 0.64 to 1.44 times, against a deadline of 40 reference cycles. At ss the eight seeds
       opened at 137 to 155 ns, and with fast passives on slow transistors bias_start_error was
       0.460% against 0.5% on eight seeds.
     - medium
     - The sequencer's output bias_run opens the bypass on the 36th reference edge after bias_en, 4
       cycles before the first window's counter reset, and holds it open until reset. crebs_bias lost
       its RC timer and inverts bias_run onto the bypass gate, so every seed at every corner and
       crossing opens 144.0 ns after en, 16.0 ns before the first search window (oscillator bench,
       schematic, CI run of commit 892650e at tt, ss and ff and ``make crossings`` on commit 532c74c,
       ``doc/notes/bias-run.md``).
     - The oscillator bench's bias rows at tt, ss, ff (CI) and every crossing (``make crossings``),
       with each seed's opening printed against the first search window, and its start level failing
       if the opening lies outside 144 to 160 ns (exist). Logic bench: bias_run judged in every case,
       and the cases bias_run_write_in_bias, bias_run_write_in_hold, bias_run_write_at_opening,
       bias_run_write_after_opening and bias_run_reset_in_hold, with the retry in no_band_n20 and the
       relocks in frequency_jump and bias_wait (exist). The reset test requires bias_run low after
       reset (exists).
   * - R36
     - The lock flag's threshold was a resistor against a gate (72 kΩ times rscale), so it held near
       150 ps only where the corners pair passives with transistors. At the crossings it ran from
       114 ps (fast passives on slow transistors) to 206 ps (slow passives on fast transistors),
       where errors of ±199 ps passed unflagged.
     - medium
     - The flag's timer is a chain of gates (nine slvt inverters of 84 nm, one of 42 nm that trims tt
       and the minimum lvt inverter that drives tick), with no passive in it. Its threshold follows
       the transistors alone, 107 ps at ff to 193 ps at ss, set for equal margins to the bench's quiet
       errors (±100 ps) and flagged errors (±200 ps), and a crossing that moves only the passives
       gives its process corner's threshold (``doc/notes/detector-keepers-and-flag.md``). On the
       refitted blocks the threshold of 195 ps at ss let the logic claim lock 9 cycles sooner after a
       late closing, on the same edge where it halved the pump, and the step left the ring 0.123% off
       64 cycles later. The pump's boost now ends on the detector's twelfth clean cycle, so lock is
       judged over at least 20 cycles at the final pump current (``doc/notes/logic-fits-refit.md``).
     - pump bench ``phase_flag`` at every corner and crossing, with the threshold printed as
       ``pump.flag_threshold_ps`` from a 5 ps sweep of both signs (exist). pytest tests of the
       threshold's measurement (exist). Logic bench case late_restart_ss_n20 on block fits of the
       present circuits (exists).
   * - R37
     - The detector's flop nodes yu and yd are dynamic while their input is high, and fdiv is high for
       one prescaler cycle in N/4, so yd floats for 2.7 to 3.2 ns (up to 4 ns at N = 20), not the
       "under 2 ns" of the comment. The twin node ys lost 0.36 V in 2.8 ns at ss and 125 °C on one
       seed and needed a keeper, and yu and yd had none.
     - medium
     - yu and yd carry the same weak keeper as ys, a one-fin lvt pmos of 42 nm gated by the node's own
       inverse. With a 3σ leakiest device at ff and 125 °C over a 4.5 ns float, yu held 0.638 V at
       0.735 V (0.363 V without the keeper, which started a false pulse).
     - A detector-alone transient at ff and 125 °C with 3σ devices (a design run recorded in
       ``doc/notes/detector-keepers-and-flag.md``, not a bench), and the pump and spur benches at
       ff_hot and ss over eight seeds (exist).
   * - R38
     - Transient benches solved their operating point through dynamic nodes (the detector's flops, the
       TSPC stages). Whether the solve succeeded at slow and cold flipped with the fin count of a
       bias-cell inverter that is static while en is high, and run A stopped 30 ps in at the reference
       node with the transistor flag timer of the third attempt.
     - high
     - Every transient whose deck holds the detector, the prescaler, the counter or the window flop
       starts with ``uic`` from 0 V, with the supply ramped to vdd over 2 ns and every reset and clear
       held, and the bench's schedule shifted to start at 3 ns. The loop and spur benches run that ramp
       alone first and start every later run from its end state, keeping their own presets. The
       oscillator's settled deck, which solves the bias cell and ring and no dynamic node, ties every
       node to ground through 100 GΩ, because at ff and -40 °C its operating point failed on one draw
       (``doc/notes/held-start.md``, ``doc/notes/mismatch-draws.md``).
     - The pump bench's flag transient at slow and cold and run A at tt on the detector of the third
       attempt both run through (recorded in ``doc/notes/held-start.md``), and every bench at every
       corner in CI and at the crossings (``doc/crossings.md``).
   * - R39
     - Mismatch draws were taken in netlist order by ngspice's agauss, so adding a device moved every
       later device's draw. Three crossing mends were taken out or reworked because a seed of another
       bench then stopped, and were judged on a new draw rather than on the circuit.
     - high
     - Each FinFET's threshold shift is the inverse normal of a hash of the seed and its own instance
       path, hierarchy included, written into the netlist as a number. Each instance of a shared
       subcircuit gets a copy of its own with its draws. New devices no longer need to sit last in
       their cells (``doc/notes/mismatch-draws.md``).
     - pytest ``tests/test_mismatch.py``: a device added to one cell leaves every other draw
       unchanged, two instances of one subcircuit draw apart, a seed repeats exactly, and the draws
       have the stated sigma (exist). Every seeded row run once at tt, ss and ff on the new draws,
       with the moves recorded in ``doc/notes/mismatch-draws.md`` (exists).
