# Bootstrap refresh gate deadlocked

Driving the refresh switch's gate from an inverter whose input is BST deadlocks, because the strong switch pins BST at VMID and the inverter never switches. G and OUT now pull the refresh gate low before S moves, and its pull-up sits two diode drops below VHI, so it acts only once S is near ground.
