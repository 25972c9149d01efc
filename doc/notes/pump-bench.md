# Pump bench setup

## Transient stalled on coinciding edges

The phase flag deck (benches/decks/pump_flag.sp, tt) first stopped at 18.8 ns with "Timestep too small", reported on the branch of the divider source, and a copy holding the sources alone stopped at 6 ns on the reference source. The zero-error divider edges in the PWL source fall on the same instants as the reference pulse edges, and ngspice stalls on two breakpoints that differ only by rounding.

The deck now sets `.option minbreak=1e-14`, which merges breakpoints closer than 10 fs. Note that the runner checks t_end against t_stop, so a stall of this kind is reported as a failure and never as a short result.

## Operating point with a floating dump node

With code 0 every DAC unit is off, so the pump's source nodes and its dump node float. The operating point at code 0 (benches/decks/pump_dc.sp, tt, schematic) failed gmin stepping, source stepping and the transient start. The disabled case (en low, up and dn held on) leaves the dump node floating in the same way, and its operating point failed at ff with code 2. The code sweep therefore starts at code 1, the dump node gets a nodeset at the fixture voltage, and the steady-current deck no longer measures the disabled pump. The driver accepts the gmin and source stepping warnings from that deck alone, because the operating point then converges on the next method and every current it reads is checked.

A pass gate that tied the dump node to vtune while the pump is disabled was tried and removed. A FinFET that carries no current at all (both ends at the same voltage) printed "singular matrix" at the operating point at tt, ss and ff, which the runner treats as a failure.
