# A 0.5 ns runt leaves the output undriven

At slow, a 0.5 ns runt on any command from the mid or up level, or a 0.5 ns dropout of the steady command, fires the reset pulse of the steady leg but not the set pulse that the returning command should give after the break-before-make delay. The leg stays off, and the output decays through the transducer until the next command edge (150 ns later in the runt bench, which is then the end of the failure; in receive it would be the next burst). Runts of 1 ns and longer rewrite the latches as intended. The cause is in the one-shot: the break-before-make node is restored in about a nanosecond, so a shorter low on the command leaves its delay chain without a fresh rising edge while the reset path has already fired. This is listed until the one-shot is reworked.
