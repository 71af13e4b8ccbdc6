# Mid level lost after a VHI sag

A VHI sag to half (VHI at VMID) in receive or transmit leaves the mid switch on with its bootstrap run down. BST stands near VHI in the mid state, and as VHI falls below it, BST discharges into VHI through the trickle chain. The drain of xtrickleen is a p+ region on BST in an n-well on VHI, and the chain's channels conduct backwards once BST is the highest node, so BST ends about 0.6 V above the sagged VHI and G - S falls to about 1 V. S never reaches ground in the mid state, so the refresh cannot restore BST, and the trickle is cut while hold_hi holds.

With the clamp stuck after a VHI loss (see the note on the clamp never releasing again) the output then hung 0.6 V below VMID to the end of the record. Once the clamp holds the low side and releases again, hold_hi returns to FLOOR, the trickle tops BST up within about 1 us and the output settles 1.2 us after the rails are valid at tt (schematic).

Stopping the discharge would need a trickle that blocks reverse current, for example a series PMOS gated by BST, and that caps BST at a threshold below VHI, which costs about 1 V of BST - S at the first up-to-mid turn-on of a burst. It was not tried, because the mid switch must be held off through a VHI sag in any case (legs off), and then a run-down bootstrap does no harm.
