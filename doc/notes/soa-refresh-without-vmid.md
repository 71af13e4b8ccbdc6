# Mid-switch refresh enable overstressed without VMID

With VHI up and VMID absent (the rail orders that bring VHI before VMID, and a VMID drop in brownout), the VMID-gated cascode of the refresh enable is off, so nothing pulled the refresh gate down. The enable PMOS, whose gate is BST at ground, lifted the refresh gate to two diode drops below VHI. The refresh switch then saw 8.0 V gate to source at tt and 8.8 V at fast, and the enable PMOS, the trickle guard and the trickle enable saw the same between gate and drain. The same state slammed BST to ground through the refresh switch after a VMID drop, coupled S to 0.27 V below ground, and ngspice stopped there on a timestep too small in the receive case at tt and fast.

The enable stack now draws from VHI through a PMOS that the high-side hold turns off, as it already does for the trickle. The worst gate-source stress of the soa bench at tt fell from 8.04 V to the clamp's 5.90 V, and the VMID drop runs to the end. The cut left the refresh gate resting low while the clamp holds, and the trickle guard pulled the trickle node down with it, so the trickle PMOS saw 6.9 V gate to drain at tt (7.6 V at fast) in the orders that bring VDD last. A FLOOR-gated PMOS cascode under the trickle switch now keeps that node a threshold above FLOOR, and no mid-switch device exceeds the limits in the soa bench at tt or fast.
