# False idle current in the mid switch

The first idle figure was 70 to 170 nA because a long trickle device (l = 10, then 4) was still charging the 4 pF bootstrap microseconds later. The trickle is now l = 1 and the idle window starts 3 us after the last edge, which gives 0.26 nA.
