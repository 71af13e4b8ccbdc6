# Release stalled at the window edge

The first window drove a release PMOS on hold_hi_b from the comparison node. Near the edge that PMOS turned on partly, and its current against the latch NMOS ran into FLOOR, which the stacks hold with only 1 to 3 uA. FLOOR rose by 0.5 V, the taps rose with it, and the window settled back to balance with the latch half flipped, so the clamp never released at tt with VMID ramping last.

hold_hi is now the comparison node itself: the mirror of the bad current holds it up and the ok current pulls it down, so the current that decides flows to VSS and not into FLOOR. The FLOOR switch drive turns on as soon as hold_hi starts to fall, and FLOOR moving to VMID takes the window further in at both edges, which makes the release regenerative.
