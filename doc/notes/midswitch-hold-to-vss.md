# Mid switch held to VSS after a VMID collapse (not kept)

In a VMID drop in receive the mid switch stays on while VMID returns, because its hold pulls G to S and S rides at VMID, where hold_lo, at most VMID, gives the hold no gate drive. One attempt added a second hold path that pulls G to VSS instead: a cascode gated by VMID (xholdvss_casc, w = 4, l = 0.5) and an NMOS gated by hold_lo (xholdvss, w = 4, l = 0.5). G may go below S by up to VMID, which the switch's gate rating allows, and the shifter's drain junctions on G catch it about 0.6 V below S.

| case, brownout bench at tt, extracted leg | legs before | legs with the path |
|---|---|---|
| VMID drop, receive | 289 uA | 3890 uA |
| VMID drop, transmit | 2.68 uA | 4590 uA |
| VMID sag, receive | 253 uA | 253 uA |
| VHI sag, receive | 231 uA | 214 uA |

The path does turn the switch off once VMID is back above about 1.9 V, and BST runs down through it to about 2.7 V. But the high side is still released, so the low side releases again as soon as its VMID detector fires near 3.2 V, before the release floor, and the held mid command then turns the switch on from a run-down bootstrap into a grounded OUT, which charges the load at 3.9 mA. A VMID sag never clears the detector, and in a VHI sag hold_lo stays low until VHI is back, so the path does nothing in either. The path is not kept. Holding the mid switch off until the release floor needs the high side to hold again first, so that the low side cannot release below the floor.
