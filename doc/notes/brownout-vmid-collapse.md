# High side unheld through a VMID collapse

The brownout bench drops VMID to zero and sags it to half, in receive and in transmit. FLOOR follows VMID through the closed FLOOR switch, so VHI - FLOOR reaches VHI for a drop and VHI - VMID/2 for a sag, as the design review predicted (DR-18). hold_hi rides on FLOOR, so every PMOS gated by it (the mid switch's trickle and refresh supply among them) sees up to VHI from gate to source meanwhile.

## Current from VHI into the VMID pin

The current traced at tt, 3.9 us into a VMID drop in receive, ran from VHI through the mid switch's trickle (43 uA, its gate on the collapsed hold_hi) into BST, and from BST through the refresh switch into the VMID pin (23 uA), because the refresh gate lagged S by about 1 V (see the note on the simulation stall). The rest charged BST. The VMID-gated refresh cascode is now gated by BST, so the refresh switch stays off and this path carries only leakage: the low-hold current from VHI is 0.1 to 0.6 uA in receive. In transmit the last commands fail at low VMID and leave the mid switch off with S at ground, the refresh holds BST at VMID, and the trickle still feeds the VMID pin through it, 3 to 9 uA over the low hold.

## Figures on the extracted leg

| corner | VHI - FLOOR peak, V | time above 5.5 V, us | legs, uA (case) |
|---|---|---|---|
| tt | 9.50 | 3.69 | 288 (drop, receive) |
| slow | 9.00 | 3.55 | 274 (drop, receive) |
| slow_hot | 9.00 | 3.56 | 3547 (drop, transmit) |
| fast | 10.00 | 3.80 | 304 (drop, receive) |

In receive the mid switch stays on, BST is held up by the trickle, and as VMID returns the switch carries the load current before the release floor, since neither side of the clamp holds again. BST - S reaches VHI meanwhile, beyond the 5.5 V gate limit of the switch. In transmit the low side holds again by its own detector as VMID returns, but releases as soon as that detector fires near 3.3 V, because the high side is still released; at slow_hot the fresh mid command then turns the switch on before the release floor and it charges the load at 3.5 mA, and at the other corners the edge is lost at low VMID and the output stays at ground. A re-hold of the high side that would stop both is recorded, with its three attempts, in the notes on the re-hold of the high side on a falling VMID.
