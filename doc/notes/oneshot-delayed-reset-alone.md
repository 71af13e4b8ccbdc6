# Delayed own reset alone still lost the level

Taking the own reset from the falling edge of the delayed command, with no other change, fixed the dropouts of the steady command but not the runts on the other commands. At fast, a 0.5 ns runt on up or down from mid, or on mid or down from up, still left the steady leg off (runt_mid_up, runt_mid_down, runt_up_mid and runt_up_down).

Cause: the runt passes the translator as a short blip and resets the steady leg through the other legs' edge taps, which must stay prompt for break before make. The steady leg's delay node never moves, so nothing sets it again.

Fix: every reset pulse also restarts the break-before-make delay, so the set follows whenever the command still stands when the reset ends.
