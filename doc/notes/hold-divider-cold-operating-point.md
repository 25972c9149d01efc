# Hold divider operating point at -40 C

## What failed

The DC deck of the hold divider failed its operating point at ff (-40 C) for every tap code, after gmin stepping, source stepping and the transient start had failed, with every internal node at NaN. The same deck passed at tt and ss, and failed again with tt models at -40 C (scratch deck, schematic).

## Cause

The tap decode gates are four-high NOR gates. With lvt devices, the nodes inside the off PMOS stacks leak so little at -40 C that the solver finds no DC level for them. The deck converged with `rshunt=1e10` and failed with `1e11`.

## Fix

The decode and the buffers of the divider use slvt devices, and the deck then converged at every corner without rshunt. The band search decks start from zero with `uic` in any case, as the ring and the prescaler require.
