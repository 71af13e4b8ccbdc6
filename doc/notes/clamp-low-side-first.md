# Low side released before the high side

The down translator read the high-side latch's internal node, which the set path moves before the latch flips, so rel could rise first. It now reads hold_hi and hold_hi_b. A 50 ns maximum step had hidden the order, and the clamp bench now uses 5 ns. At slow, in the order VDD, VMID, VHI, the low side still releases 11 ns ahead of the high side (open).
