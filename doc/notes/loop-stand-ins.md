# Behavioural loop and stand-ins

The loop can be closed with behavioural stand-ins in place of any of its blocks. Each stand-in in benches/behavioural/ has exactly the ports of the block it replaces and is named after it with `_model` (for example crebs_vco_model). They are bench fixtures and never part of crebs_top.

| Stand-in | Behaviour | Parameters |
|---|---|---|
| crebs_vco_model | phase integrator, frequency linear in vtune, rail-to-rail square output | f0 at v0 and code 0, kvco (Hz/V), bank (fractional slow-down per code), rise |
| crebs_presc_model | divide by 4, or by 5 when mc is high at the fourth state, reset to state 0 | rise |
| crebs_pcnt_model | divide mode reloads M from ld and holds mc high for S prescaler cycles, search mode stops at 0 | rise |
| crebs_wflop_model | samples win on the rising edge of tc, cleared by clr | rise |
| crebs_pfd_model | tristate detector with a reset delay, lk latched at the end of each comparison | treset, rise |
| crebs_cp_model | code times unit, up and down currents fall off within headroom of either rail | unit, headroom |
| crebs_hold_model | drives vtune and vc1 to the selected tap through rout while hold is high | rout |
| crebs_bias_model | sinks ipump and iring in proportion to vdd | ipump, iring |
| crebs_buf_model | non-inverting driver through 100 Ohm | none |
| crebs_ringdiv_model | ring, buffer, prescaler, counter and window flop of run A in one: integrates the fitted band's frequency against vtune, fdiv a continuous function of that phase (see doc/notes/loop-two-run.md) | fnom, n, fref, tgrid, delay, rise, duty, tref, fine, coarse |

The flops are master-slave pairs of behavioural current sources on small capacitors, with non-overlapping gate thresholds at 0.35 and 0.65 of vdd. Their state changes start within one time step of the clock crossing, so the divider edges, and with them the measured phase error, move in steps of about one time step. Use a step cap of 2 ps or less where this matters.

## Running the behavioural loop

The behavioural loop deck, benches/behavioural/loop.sp, wires the stand-ins and the real crebs_lf directly, at N = 20, band 0 and a pump code of 33. Run it with:

```
python3 -m benches.loop --whole --behavioural --step-cap 2e-12 --folder /tmp/crebs/loop/behav
```

The script sets the oscillator stand-in to 5.0 GHz at vdd/2 with Kvco/N = 200 MHz/V, computes the pump current for an exact 8 MHz crossover (41.4 uA, code 33), runs the loop open for 16 ns to find the divider phase, and then closes it with the reference 0.25 ns late. Results are printed as progress lines, never as figures.

## Swapping blocks

`--stand-ins` (with `--whole`) takes a comma-separated list of blocks to replace (or `all`) and runs the transistor deck, benches/decks/loop.sp, through crebs_top. Each listed block is replaced by a subcircuit of its own name that instantiates the stand-in. With crebs_vco replaced, the presets are those of the behavioural loop. Otherwise they come from the oscillator bench's helpers.

```
python3 -m benches.loop --whole --stand-ins crebs_hold,crebs_pcnt --folder /tmp/crebs/loop/swap
```

## Results at tt

Every run below closed the loop at N = 20 from the calibrated preset with the reference 0.25 ns late, for 400 ns at tt. Settle is counted from the step to the start of the final 20-cycle stretch within 10 ps of its end value.

| Transistor blocks | Deck | Step cap | Settle (ns) | End value (ps) |
|---|---|---|---|---|
| none | benches/behavioural/loop.sp | 2 ps | 192 | 3.0 |
| none | benches/decks/loop.sp | 2 ps | 180 | 1.0 |
| crebs_presc, crebs_buf | benches/decks/loop.sp | 2 ps | 160 | 21.0 |
| crebs_bias, crebs_pfd, crebs_cp | benches/decks/loop.sp | 2 ps | 168 | 18.0 |
| crebs_bias, crebs_vco, crebs_buf | benches/decks/loop.sp | 4 ps | 200 | 0.1 |
| every block but crebs_hold | benches/decks/loop.sp | 4 ps | 240 | -0.5 |
| every block | benches/decks/loop.sp | 4 ps | 172 | -2.2 |

Every combination locked. The runs with a stand-in oscillator used Kvco/N = 200 MHz/V and code 33. The others took the band, vtune and Kvco from the oscillator bench's helpers (band 3, Kvco 5.30 GHz/V, code 25). The swap runs above the last row started from a DC operating point, before the deck moved to `uic`. The row without crebs_hold is the first deck with `uic`, in which the pump started from 0 V (see the note on the pump's start-up). The last row is the bench as it stands, with the pump and bias preset. The end values of 18 to 21 ps appear only where transistor blocks and stand-ins meet, and they stay constant over the final stretch.
