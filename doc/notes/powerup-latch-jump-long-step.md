# Pull-up latch jumped state in a long step of a 1 ms run

In the power-up bench at tt, order VHI, VDD, VMID with 1 ms ramps and a 0.5 us maximum step, the pull-up latch flipped to its set state about 70 ns after release, with every device current near zero before the step, and OUT went to VHI. The 1 us ramps of the same order released cleanly.

Cause: numerical. The flip happens inside one 5 ns step with no current into either latch node beforehand, and the same run with a 0.2 us or a 50 ns maximum step keeps the latch reset and settles OUT at VMID. FLOOR does step down by 0.7 V at release in this order, because the stacks hold it at VHI/2 while VMID is still ramping, so the latch nodes move at that instant and a long step can land on the wrong solution.

Fix: the 1 ms runs use a 0.2 us maximum step (67 s a run at tt instead of 22 s). The FLOOR step itself stays as it is and will be checked again by the soa and brownout benches.
