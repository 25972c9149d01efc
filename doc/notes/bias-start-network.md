# Start-up network of the ring's fixed current

The fixed header's gate sits behind a 3.5 MΩ, 15 pF filter (see the note on ring current noise), and a boost network in crebs_bias charges it within 6 ns of en. Three failures were met while that network was designed, all on scratch copies of crebs_bias and crebs_vco (schematic).

## Slow start

### What failed

With the filter alone, ib_ring would settle with the filter's 50 µs time constant. A first boost, 100 times the diode through a 600-fin transmission gate onto 12 pF, still left ib_ring 27 mV above its final value 6 ns after en at ss, in the oscillator bench's deck at code 0. That is where the bench reads the bottom of each band, so f_low_ghz and overlap_pct would have been read with the fixed current more than 15% low.

### Cause

Coming from vdd, the boost sink first slews the capacitor, and then the boost diode settles it with a time constant of C/gm, about 1.5 ns at ss. The transmission gate at mid-supply adds its own resistance. A 40 kΩ divider on the units' gate was slower still under the boost sink's 1000 fins of gate (6.8 mV left at 6 ns at ss with the final boost, against 0.6 mV with the 10 kΩ divider).

### Fix

The boost is 200 times the diode (6.4 mA at tt), the gate is 600 fins a side, and a 10 kΩ divider, switched like the 40 kΩ one at both ends, holds the units' gate while the boost runs. ib_ring is within 0.3 mV of its final value 6 ns after en at tt and ff and within 1.1 mV at ss, and within 0.1 mV 7.5 ns after en.

## Operating point at -40 C

### What failed

At ff the operating point failed with every node at NaN, after gmin stepping, source stepping and the transient start had failed, in three decks: the loop preset deck, the pump bench's DC deck with mismatch seed 8, and the noise deck. Removing almost any single device of the start-up network made it converge, so the failure was marginal rather than tied to one device.

### Cause

Two things made the solve fragile. The start pulse's timer was a 200 kΩ resistor into 100 fF, a node that the solver could not settle at -40 C. And the dummy switches that matched the boost's switch drops sat in the diode's path at mid-supply, where they barely conduct at -40 C (0.28 V of gate drive).

### Fix

The timer is 20 kΩ into 1 pF, the same 20 ns. The diode's dummy is an n switch below the level-shift resistor (0.37 V of gate drive), and the units have an always-on n footer in place of a p switch at their drains, matched by a footer on the boost sink. The start logic uses slvt devices, as the hold divider's decode does. Every deck then converged at tt, ss and ff, the pump DC deck over seeds 1 to 8 at each corner. The noise deck still sets rshunt=1e11, as the divider decks do.

## Leakage of the idle boost at 125 C

### What failed

After the start pulse at ss, the diode fell 12 mV below the level that the boost had set on ib_ring, so the fixed current would have drifted 8% over the filter's 50 µs time constant (oscillator deck, code 0, ss).

### Cause

The idle boost node is parked at the diode through 10 kΩ, so that the open transmission gate has no voltage across it. The idle boost sink, off only by its gate and a footer, leaked about 2 µA into that node and so out of the diode (22 µA at ss), because slvt devices at Vgs = 0 leak microamperes at 125 C.

### Fix

A small p device lifts the idle sink's source to vdd, so the sink is held off by 0.33 V. The boost diode's drain switch is an n device and the sink's gate is pulled to 0, so every idle device that faces the diode or ib_ring is off by 0.33 V or more. The diode now returns to within 0.4 mV of the boost's level at every corner.
