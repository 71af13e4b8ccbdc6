# Power-up averages fell outside the 1 ms runs

Every 1 ms order of the power-up bench failed with 'out of interval'.

Cause: the run stopped 4 us after the last ramp, but the last averaging window ends one hold (3 us) after the last ramp plus the lead-in, which for 1 ms ramps lies past the stop time.

Fix: each run stops 1 us after the end of the third hold.
