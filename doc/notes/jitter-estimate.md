# Jitter estimate

The model bench estimates the random jitter of the locked loop after the trim at N = 12 and 20, integrated from 10 kHz to 125 MHz at the output frequency, and prints the worst as `jitter_ps`. It is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the estimate is built from the ring's phase sensitivity, measured with charge kicks in one noiseless transient, and from .noise runs of every source at its bias points, carried to the output through the model's loop at the trimmed setting. The jitter of a noiseless transient is never random jitter, and the estimate does not use it.

## Sources and transfer functions

Every phase noise is the one-sided density S_φ (rad²/Hz) of the excess phase, and the single-sideband phase noise is L(f) = S_φ(f)/2. The loop gain G is `model.dynamics.open_loop_gain` with the trimmed code's fitted pump current (the mean of up and down at the locked vtune), the ring's local gain at the locked vtune, N, and the corner's R, C1 and C2, which carry rscale and cscale. G includes the detector's half-period sampling delay. The output frequency is f0 = N · 250 MHz.

| Source | Figure | Free-running or input noise | To the output |
|---|---|---|---|
| Ring stages, white | jitter_ring_ps | 3 ⟨h² S_w⟩ / (2πf)² | 1/(1+G) |
| Ring stages, flicker | jitter_flicker_ps | 3 Σ_d ⟨h α_d⟩² / (2πf)² | 1/(1+G) |
| Ring current path | jitter_bias_ps | (f0 y)² / f² | 1/(1+G) |
| Pump and its bias | jitter_pump_ps | (2π/Icp)² (D S_pw + D² S_pf) | N G/(1+G) |
| Filter resistor | jitter_filter_ps | 4kTR · abs(C1/(C1 + C2 + sRC1C2) · 2πKvco/s)² | 1/(1+G) |
| Reference | jitter_ref_ps | 2 · 10^(−150/10), flat | N G/(1+G) |

Here h(φ) is the phase sensitivity of ring node n2 (rad/C) over the cycle, S_w(φ) the white short-circuit noise into n2 at each bias point, α_d(φ) the flicker density of device d into n2, y the fractional noise density of the ring's current, S_pw and S_pf the white and flicker parts of the pump's output noise with up and down on, and D the detector's reset width (`pfd_reset_s` of the fit) over the 4 ns reference period. ⟨ ⟩ is the mean over one cycle. T in 4kTR is the corner's temperature.

Each part's jitter is √(2∫L df)/(2π f0) over 10 kHz to 125 MHz, and `jitter_ps` integrates the sum of all six. The bench also prints `jitter_n`, the N of the worst estimate, and the six parts at that N. The figures rest on the schematic's sensitivity and device noise and on the model's loop.

## Ring sensitivity from kicks

The ring runs alone at the trimmed band, with vtune held at the locked voltage through 1 kΩ: crebs_bias for ib_ring, crebs_vco, and crebs_buf driving 50 fF, with ck loaded like the prescaler (benches/decks/jitter_ring.sp). It starts from the bias cell's operating point, as the ring fit does, and runs in one transient at a step cap of 1/200 of the nominal period. After 5 cycles of settling and 5 quiet cycles, a current source puts 20 kicks of 2 fC into n2, each a trapezoid with 1 ps edges and a 1 ps top. The kicks are 2.55 cycles apart, so together they visit every twentieth of the cycle once.

The quiet cycles give the period and the grid of undisturbed rising and falling edges of ck. The edges from 1.5 cycles after a kick until the next kick give the grid's new offset, and a kick's sensitivity is −2π times the change of offset across it, over the period and the charge. Its phase is counted from the rising edge of ck. A 21st kick of twice the charge, three whole cycles after the last, must read the same sensitivity as the single kicks at its phase within 5% of their largest value, which shows that 2 fC is small enough for a linear response. It read within 0.2 to 1.8% in the runs below, and 2 fC moved the phase by 33 mrad at most.

The sensitivity has a large mean, which is expected of a ring fed by a current source: a charge put into the ring is charge that the header need not deliver. The three stages are alike, so nodes n3 and n1 have the sensitivity and device noise of n2 a third and two thirds of a cycle later. Their means over a cycle are the same, and each stage sum carries a factor of 3.

## Device noise at the cycle's bias points

The node voltages of n1, n2 and n3, vp and ib_ring are read at 16 points of the last quiet cycle. At each point, crebs_vco alone is held there by DC sources, with vtune and the band as in the transient, and n2 is held through a 0 V sense source whose current a noiseless CCVS turns into the .noise output (benches/decks/jitter_stage.sp). The run reads the noise of every device into n2 from 10 kHz to 1 GHz at 10 points a decade, with each device's contribution. The flicker of each device is its 1/f part, and the white noise is the total less every device's flicker.

The flicker is carried device by device. The p and n devices of the stage conduct in opposite halves of the cycle, where h has opposite signs, and a single amplitude for the whole node would let them cancel. In the runs below only Nrp1 and Nrn1 carried flicker into n2.

## Ring current path

The ring runs as a current-controlled oscillator, so the fractional noise of its current is its fractional frequency noise. The estimate runs the deck of the ring current noise bench (see the note on the ring's current noise, section Using the bench) at the trimmed band, the locked vtune, and the mean vp of the kick transient's quiet cycles. The held header current must lie within 0.55 to 1.05 of the running ring's supply current, as in that bench. The deck's spectrum starts at 100 kHz. Below it the density is extended at the slope of its lowest decade, but never flatter than flicker, which errs high. The loop suppresses the ring's noise by about 60 dB at 100 kHz and more below.

## Pump and its bias

crebs_cp with crebs_bias is held at the trimmed code with up and down both on, and vtune is held at the locked voltage through a 0 V sense source and a CCVS (benches/decks/jitter_pump.sp). The output noise is read from 10 kHz to 1 GHz at 5 points a decade and split into white and flicker as for the ring's stages. In lock the pump reaches vtune only while up and down overlap at the end of each comparison, a fraction D of the period. Its white noise is therefore scaled by D. Its flicker stays correlated from one comparison to the next, so it is scaled by D², as for any low-frequency noise chopped at duty D.

## Reference

The reference is taken as a clean crystal oscillator with a flat floor of −150 dBc/Hz at 250 MHz. The datasheet must state this assumption.

## Results

The figures come from `signoff sim signoff/crebs.toml model --corner CORNER` on the pump and bias cells of the degenerated pump revision (schematic sensitivities and device noise, model loop). At tt the trim at N = 12 gave pump code 23 in some lock runs and 24 in others, and both were estimated.

| Corner | N | Band | Pump code | ring | flicker | bias | pump | filter | ref | Total, ps rms |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 12 | 12 | 23 | 0.614 | 0.131 | 0.612 | 0.594 | 0.880 | 0.122 | 1.382 |
| tt | 12 | 12 | 24 | 0.604 | 0.126 | 0.601 | 0.610 | 0.863 | 0.125 | 1.370 |
| tt | 20 | 4 | 25 | 0.587 | 0.136 | 0.614 | 0.558 | 0.776 | 0.116 | 1.292 |
| ss | 12 | 10 | 33 | 0.818 | 0.163 | 0.848 | 0.764 | 0.799 | 0.111 | 1.628 |
| ss | 20 | 1 | 32 | 0.845 | 0.149 | 0.864 | 0.838 | 0.831 | 0.117 | 1.700 |
| ff | 12 | 15 | 19 | 0.475 | 0.116 | 0.436 | 0.473 | 0.780 | 0.126 | 1.130 |
| ff | 20 | 6 | 20 | 0.446 | 0.109 | 0.431 | 0.468 | 0.746 | 0.126 | 1.090 |

The parts are in ps rms, named by their figures without the jitter_ prefix and _ps suffix. The bench printed jitter_ps = 1.382 at tt (N = 12), 1.700 at ss (N = 20) and 1.130 at ff (N = 12), against 5 ps and the 4 ps stretch. All three runs used the same netlist (the fits' netlist_sha1 cccd78122a34).

At the worst N of each corner, the pump and the filter resistor together give 0.91 to 1.18 ps, up to a fifth over the plan's 1 ps for them, and the filter resistor is the largest single part at tt and ff. The ring's stages and current path together give 0.66 to 1.22 ps against the plan's 2 ps, and the stages' flicker 0.12 to 0.15 ps against 1 ps.

The worst estimate was at ss and N = 20. Its phase noise by source is in doc/plots/phase_noise.png, written by `python3 -m benches.model --corner ss --noise-plot` with the ss run's fit, which printed the same figures. Below 1 MHz the pump's noise sets L(f), and from 1 to 10 MHz the pump, the ring's stages, its current path and the filter resistor lie within a few dB of one another.

## CPU time

| Run | tt | ss | ff | Ring fit of the same run |
|---|---|---|---|---|
| Runs of the results above | 153 | 116 | 131 | 360, 345 and 410 s |
| Earlier runs on interim cells of the revision | 89 | 101 | | 313 and 219 s |

The table gives the CPU seconds of the estimate as the bench printed them. The runs above shared the machine with the other work of the round at a load of about 10 on 8 cores, which also took the ring fit from the 211 to 290 s of the CI record (see the note on CI time) to 345 to 410 s. Scaled to a ring fit of 250 s, the five runs give 70 to 115 s a corner, near the 2 CPU-minutes allowed. Most of it is the kick transient, about 35 s at each N on a lightly loaded machine. Trims that share N and band share the ring's runs, made at the first trim's vtune, and only the pump's run is repeated for a second pump code (tt above).

## Using it

`python3 -m benches.model --corner CORNER` runs the estimate after the bandwidth rows and prints a progress line for every run. When any step fails, the bench prints no jitter figure and exits non-zero. You find the runs in the bench's folder under jitter/, one folder for each N and band, with one subfolder for each pump code. Add `--noise-plot` to write the phase noise of the worst estimate to doc/plots/phase_noise.png. The equations are in model/jitter.py and the runs in benches/jitter.py.

## What it leaves out

- The noise of the divider, detector, buffer and squarer, and of the supply and substrate.
- The pump's noise outside the reset overlap and the noise of its switching, beyond the D and D² scaling.
- The share of the p devices' noise that returns through vp. The stage runs hold vp, so the whole of that noise is charged to n2, which errs high.
- Any frequency dependence of the ring's current-to-frequency ratio, taken as one.
- Mismatch, extracted parasitics and layout. Wire loads are the schematic's estimate.
- Large-signal and sampling effects of the loop beyond the detector's half-period delay, and the reference spur.
