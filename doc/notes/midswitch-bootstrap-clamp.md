# BST-to-S diode chain removed

The five diode-connected NMOS from BST to S passed only nanoamperes at 5.5 V, so they could not limit BST - S. In the soa bench, without the chain, BST - S peaks at 5.01 V at fast (VHI - VMID plus the small offset of S below VMID), 4.76 V at tt, 4.51 V at slow and slow_hot, and never exceeds 5.5 V in the burst or in any rail order, so the chain is gone. A VMID sag in transmit or receive still lets S fall with VMID while BST stays near VHI, which the brownout bench shows with the rest of the high side.
