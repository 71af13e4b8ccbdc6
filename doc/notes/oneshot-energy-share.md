# Command path over its energy share

The translators, one-shots and sequencer buffers take 37.8 pJ a 5 MHz period at tt in the model bench's chain run (44.9 pJ at fast), against the 15 pJ share of the energy budget. Separate supplies in the command-chain testbench split the original cells' 38.3 pJ at tt as follows.

| part | supply | energy a period |
|---|---|---|
| sequencer buffers | VDD | 0.2 pJ |
| translators | VDD | 0.4 pJ |
| translators | VMID | 4.4 pJ |
| one-shots | VMID | 33.2 pJ |

The one-shots take nearly all of it. Each command edge moves about thirty VMID nodes in the three one-shots (the edge taps of two legs, the delayed-edge chain, two request latches, the grants, the pulse drivers and the timers), charges three MIM timing capacitors of 12 to 13 fF, and passes crowbar current through the inverters that read the starved nodes for several nanoseconds. Shorter devices lower the gate charge but not the count of nodes or the timing capacitors. A short timer restore alone saved 6.4 pJ but let the set pulse fire again (note on the short timer restore).

The share can only be met by moving the edge detection and the timing to VDD with 01v8 devices, whose energy per node is about a seventh of a VMID node's, and translating only the six pulses to VMID. Such a chain must be started by the clamp's release, or the held mid command never reaches the mid latch as an edge after power-up (DR-28 of the design review). That redesign was not attempted, and the item stays on the pending list with the figure above.
