# Jitter estimate

The model bench estimates the random jitter of the locked loop after the trim at N = 12 and 20, integrated from 10 kHz to 125 MHz at the output frequency, and prints the worst as `jitter_ps`. It is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the estimate is built from the ring's phase sensitivity, measured with charge kicks in one noiseless transient, and from .noise runs of every source at its bias points, carried to the output through the model's loop at the trimmed setting. The jitter of a noiseless transient is never random jitter, and the estimate does not use it.

Next to the jitter, the bench prints the free-running ring's phase noise at 1 MHz and two figures of merit, so that you can check that the estimate is not better than thermal noise allows a ring (section Free-running ring and figures of merit).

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

## Free-running ring and figures of merit

The ring's free-running phase noise is the sum of its three sources outside the loop, L_ring(f) = (S_ring + S_flicker + S_bias)/2, with the densities of the table in section Sources and transfer functions before the factor 1/(1+G). The bench reads it at 1 MHz on the analysis grid (40 points a decade), interpolated on log-log axes. The ring's frequency f0 is that of the kick transient's quiet cycles. Its power P_ring is the mean supply power of crebs_vco over those cycles, which covers the stages, both headers, the tuning mirror, the squarer and the ck driver into a load like the prescaler's. The output buffer and the bias cell have supplies of their own in that deck and are left out of P_ring. That raises the ring's FoM, so the comparison with the bound errs against the design.

| Figure | Definition |
|---|---|
| ring_pn_1mhz_dbc | L_ring(1 MHz), dBc/Hz |
| ring_fom_db | −L_ring(1 MHz) + 20 log10(f0 / 1 MHz) − 10 log10(P_ring / 1 mW), dB |
| ring_fom_bound_db | −10 log10(7.33 kT / 1 mW) at the corner's temperature, dB |
| jitter_fom_db | 10 log10((σ / 1 s)² · P / 1 mW), dB, with σ the total estimate and P the supply power of the ring, its buffer and its bias cell in the kick transient |

The bound is the thermal floor of a three-stage CMOS ring, L(Δf) ≥ 7.33 kT/P · (f0/Δf)² (R. Navid, T. H. Lee and R. W. Dutton, "Minimum Achievable Phase Noise of RC Oscillators", IEEE Journal of Solid-State Circuits, 2005, section on phase noise in ring oscillators). Put into the FoM it gives 165.2 dB at 25 °C, 163.9 dB at 125 °C and 166.3 dB at −40 °C. A ring FoM above the bound would show an error in the estimate, such as a missing source or a sensitivity read too small, and not a good ring.

The four figures are taken at N = 20 (5 GHz), from the trim there with the largest estimate, so σ and P of the jitter FoM both belong to the 5 GHz output. jitter_ps stays the worst of N = 12 and 20. The progress lines give the same figures for every trim. No row of the specification or of signoff uses them.

## Results

The figures come from one run of `python3 -m benches.model --corner CORNER` at each corner on the present cells, which carry the pump and bias of commit 6edf600 (model loop with the block fits from the schematic at the corner, schematic sensitivities and device noise). The ss run also wrote the plot with `--noise-plot`. All three fits carry the netlist_sha1 ab9381a49cf1. At tt the trim at N = 12 gave pump code 23 in some lock runs and 24 in others, and both were estimated.

| Corner | N | Band | Pump code | ring | flicker | bias | pump | filter | ref | Total, ps rms |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 12 | 12 | 23 | 0.614 | 0.131 | 0.612 | 1.154 | 0.880 | 0.122 | 1.700 |
| tt | 12 | 12 | 24 | 0.605 | 0.126 | 0.602 | 1.186 | 0.864 | 0.125 | 1.707 |
| tt | 20 | 4 | 25 | 0.587 | 0.136 | 0.614 | 1.095 | 0.776 | 0.116 | 1.598 |
| ss | 12 | 10 | 33 | 0.806 | 0.159 | 0.835 | 1.472 | 0.785 | 0.113 | 2.042 |
| ss | 20 | 1 | 32 | 0.837 | 0.145 | 0.855 | 1.574 | 0.821 | 0.119 | 2.149 |
| ff | 12 | 15 | 19 | 0.478 | 0.117 | 0.439 | 0.963 | 0.786 | 0.125 | 1.413 |
| ff | 20 | 6 | 20 | 0.449 | 0.110 | 0.434 | 0.955 | 0.752 | 0.125 | 1.377 |

The parts are in ps rms, named by their figures without the jitter_ prefix and _ps suffix. The bench printed jitter_ps = 1.707 at tt (N = 12), 2.149 at ss (N = 20) and 1.413 at ff (N = 12), against 5 ps and the 4 ps stretch.

The pump is now the largest part at every corner and trim. Its white noise with up and down on is 15.3 to 16.2 pA/√Hz at tt, 18.0 to 18.8 pA/√Hz at ss and 17.3 to 18.0 pA/√Hz at ff. At tt the ring's parts and the filter resistor's are those of the degenerated pump's runs below within 0.01 ps, and the pump's part is about twice theirs (1.19 against 0.61 ps at N = 12 and code 24), so the whole rise of the total comes from the pump. Together the pump and the filter resistor give 1.24 to 1.78 ps at the worst N of each corner, against the plan's 1 ps for them. The ring's stages and current path together give 0.66 to 1.21 ps against the plan's 2 ps, and the stages' flicker 0.11 to 0.16 ps against 1 ps.

The worst estimate was at ss and N = 20. Its phase noise by source is in doc/plots/phase_noise.png. Below 1 MHz the pump's noise sets L(f), and it stays the largest source up to about 10 MHz, some 6 dB above the ring's stages, its current path and the filter resistor where they peak near 4 MHz.

### Figures of merit

The ring's figures at N = 20, from the same runs:

| Corner | Temperature | Band | f0, GHz | P_ring, mW | L_ring(1 MHz), dBc/Hz | ring_fom_db | ring_fom_bound_db | Below the bound, dB |
|---|---|---|---|---|---|---|---|---|
| tt | 25 °C | 4 | 5.005 | 2.535 | −87.60 | 157.55 | 165.20 | 7.65 |
| ss | 125 °C | 1 | 5.001 | 1.302 | −85.12 | 157.96 | 163.95 | 5.99 |
| ff | −40 °C | 6 | 5.004 | 4.009 | −89.19 | 157.14 | 166.27 | 9.13 |

At N = 12 (3.000 GHz) the progress lines gave L_ring(1 MHz) = −91.60 dBc/Hz on 2.330 mW at tt (band 12), −90.06 dBc/Hz on 1.610 mW at ss (band 10) and −93.35 dBc/Hz on 3.937 mW at ff (band 15), which is a FoM of 157.47, 157.54 and 156.96 dB. The estimated ring stays 6.0 to 9.3 dB below the thermal bound at every corner and N, so the estimate is not better than physics allows. It is still an estimate, and the bound checks only that it is not too good.

The jitter FoM of the whole synthesizer needs its locked supply power at 5 GHz. The model bench has only the power of the ring, its buffer and its bias cell in the kick transient, and prints jitter_fom_db with that. Run B of the loop bench measured the power of the whole loop on transistors at N = 20 in the CI run of commit 6edf600, whose circuits are the present ones, so the table also gives the FoM with run B's power and the same σ.

| Corner | σ at N = 20, ps | P of ring, buffer and bias, mW | jitter_fom_db | Run B power, mW | Jitter FoM with run B's power, dB |
|---|---|---|---|---|---|
| tt | 1.598 | 2.726 | −231.57 | 2.310 | −232.29 |
| ss | 2.149 | 1.467 | −231.69 | 1.507 | −231.57 |
| ff | 1.377 | 4.242 | −230.94 | 3.679 | −231.56 |

Run B's power is the mean from its phase step to the end of its tenth cycle, at its preset band (3 at tt, 1 at ss and 5 at ff). The model's trim at N = 20 chose band 4 at tt, band 1 at ss and band 6 at ff. At tt and ff the preset ring carries one band less capacitance than the trimmed one, which is the likely reason that run B's whole loop draws less there than the kick transient's ring, buffer and bias. At ss, where both use band 1, run B draws slightly more. No run B at the trimmed band has been made to confirm it.

### Earlier runs on the degenerated pump

The same estimate on the pump and bias cells of the degenerated pump revision, which was taken out afterwards, ran as `signoff sim signoff/crebs.toml model --corner CORNER` (netlist_sha1 cccd78122a34).

| Corner | N | Band | Pump code | ring | flicker | bias | pump | filter | ref | Total, ps rms |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 12 | 12 | 23 | 0.614 | 0.131 | 0.612 | 0.594 | 0.880 | 0.122 | 1.382 |
| tt | 12 | 12 | 24 | 0.604 | 0.126 | 0.601 | 0.610 | 0.863 | 0.125 | 1.370 |
| tt | 20 | 4 | 25 | 0.587 | 0.136 | 0.614 | 0.558 | 0.776 | 0.116 | 1.292 |
| ss | 12 | 10 | 33 | 0.818 | 0.163 | 0.848 | 0.764 | 0.799 | 0.111 | 1.628 |
| ss | 20 | 1 | 32 | 0.845 | 0.149 | 0.864 | 0.838 | 0.831 | 0.117 | 1.700 |
| ff | 12 | 15 | 19 | 0.475 | 0.116 | 0.436 | 0.473 | 0.780 | 0.126 | 1.130 |
| ff | 20 | 6 | 20 | 0.446 | 0.109 | 0.431 | 0.468 | 0.746 | 0.126 | 1.090 |

The bench printed jitter_ps = 1.382 at tt (N = 12), 1.700 at ss (N = 20) and 1.130 at ff (N = 12). On those cells the pump and the filter resistor together gave 0.91 to 1.18 ps at the worst N, and the filter resistor was the largest single part at tt and ff.

## CPU time

| Run | tt | ss | ff | Ring fit of the same run | Whole bench |
|---|---|---|---|---|---|
| Runs on the present cells | 140 | 112 | 136 | 368, 296 and 382 s | 829, 649 and 820 s |
| Runs on the degenerated pump | 153 | 116 | 131 | 360, 345 and 410 s | |
| Earlier runs on interim cells of that revision | 89 | 101 | | 313 and 219 s | |

The table gives the CPU seconds of the estimate as the bench printed them. The runs on the present cells shared the machine at a load of about 6 to 7 on 8 cores, and the runs on the degenerated pump at about 10, which also took the ring fit from the 211 to 290 s of the CI record (see the note on CI time) to 345 to 410 s. Scaled to a ring fit of 250 s, the runs give 70 to 115 s a corner, near the 2 CPU-minutes allowed. Most of it is the kick transient, about 35 s at each N on a lightly loaded machine. Trims that share N and band share the ring's runs, made at the first trim's vtune, and only the pump's run is repeated for a second pump code (tt above).

## Using it

`python3 -m benches.model --corner CORNER` runs the estimate after the bandwidth rows and prints a progress line for every run. When any step fails, the bench prints no jitter figure and exits non-zero. You find the runs in the bench's folder under jitter/, one folder for each N and band, with one subfolder for each pump code. Add `--noise-plot` to write the phase noise of the worst estimate to doc/plots/phase_noise.png. After the estimates, one progress line for every trim gives the ring's frequency and power, L_ring(1 MHz), the ring's FoM against the bound, and the jitter FoM. The equations are in model/jitter.py and the runs in benches/jitter.py.

## What it leaves out

- The noise of the divider, detector, buffer and squarer, and of the supply and substrate.
- The pump's noise outside the reset overlap and the noise of its switching, beyond the D and D² scaling.
- The share of the p devices' noise that returns through vp. The stage runs hold vp, so the whole of that noise is charged to n2, which errs high.
- Any frequency dependence of the ring's current-to-frequency ratio, taken as one.
- Mismatch, extracted parasitics and layout. Wire loads are the schematic's estimate.
- Large-signal and sampling effects of the loop beyond the detector's half-period delay, and the reference spur.
