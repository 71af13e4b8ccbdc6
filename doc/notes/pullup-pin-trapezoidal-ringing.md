# Pull-up current rang after every turn-off

Once the pull-up pair had its own VHI pin, read through a 0 V source in the benches, tx at tt on the extracted leg printed a crowbar charge of 1.15 pC an edge, against 0.09 pC from the schematic leg. After each up-to-mid edge the pin carried 8 to 27 uA for the whole mid state, with the pull-up's gate back at VHI, its fingers carrying femtoamperes and WELL within 32 mV of VHI. The figure changed from run to run with nothing but the list of saved vectors.

Cause: numerical. The pin's node is held by ideal sources on both sides, and with trapezoidal integration the capacitor currents at such a node ring for many steps. A first attempt, a kit metal-4 resistor of half an ohm in place of the source, read the same kind of current, because 25 uA across it is 13 uV, below what the solver resolves at 9.5 V.

Fix: the benches that read leg currents from sources (tx, rx, runt, powerup, startup, wake) use gear integration. The same tx run then read 0.088 pC an edge, the pin fell to 1 nA within 20 ns of turn-off, and energy moved from 94.6 to 93.3 pJ.
