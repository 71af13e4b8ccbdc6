# Trickle enable saw 9.5 V

At a down-to-mid turn-on the refresh gate falls to S = 0 while the trickle node sits at VHI, so the trickle enable PMOS saw about 9.5 V gate to source. A VMID-gated guard NMOS now drags the trickle node down with the refresh gate.
