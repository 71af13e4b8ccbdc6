# A 0.5 ns runt leaves the output undriven

At slow and fast, a 0.5 ns runt on any command from the mid or up level, or a 0.5 ns dropout of the steady command, fired the reset pulse of the steady leg but not the set pulse that the returning command should give after the break-before-make delay. The leg stayed off, and the output decayed through the transducer until the next command edge (150 ns later in the runt bench; in receive it would be the next burst). Runts of 1 ns and longer rewrote the latches as intended.

Cause: the own reset was triggered by the raw falling edge of the command, while the set comes from the rising edge of the starved delay node. A low of 0.5 ns reset the leg but left the delay node short of the next stage's threshold, so no set followed. A 0.5 ns runt on another command does the same through the other legs' edge taps, because it still leaves the translator as a blip of about 2 V.

Fix: the own reset is taken from the falling edge of the delayed command, so a dropout too short to move the delay node (below about 0.65 ns at fast and 1 ns at slow) neither resets nor sets the leg, and a longer one does both. Each reset pulse also pulls the delay node back to VMID, so a leg that is reset while its command stands is set again one delay after the reset ends. The runt bench then ends at the right level in every case at slow and fast.
