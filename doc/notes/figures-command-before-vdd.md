# Burst figures read noise as an up command

The tx figures at slow_hot gave levels_ok = 0 and a 386 ns edge, although the waveform reached every level.

Cause: commands were taken as high above VDD/2. Before VDD ramps, VDD/2 is zero and a few nanovolts on the up command counted as an up segment, which then started the burst.

Fix: a command counts only while VDD is above 1.0 V. A test with an unpowered start covers it.
