# Mid-switch refresh enable overstressed without VMID

With VHI up and VMID absent (the rail orders that bring VHI before VMID, and a VMID drop in brownout), the VMID-gated cascode of the refresh enable is off, so nothing pulled the refresh gate down. The enable PMOS, whose gate is BST at ground, lifted the refresh gate to two diode drops below VHI. The refresh switch then saw 8.0 V gate to source at tt and 8.8 V at fast, and the enable PMOS, the trickle guard and the trickle enable saw the same between gate and drain. The same state slammed BST to ground through the refresh switch after a VMID drop, coupled S to 0.27 V below ground, and ngspice stopped there on a timestep too small in the receive case at tt and fast.

The enable stack now draws from VHI through a PMOS that the high-side hold turns off, as it already does for the trickle. The worst gate-source stress of the soa bench at tt fell from 8.04 V to the clamp's 5.90 V, and the VMID drop runs to the end. The trickle PMOS now sees 6.6 to 6.9 V gate to drain at tt while the clamp holds with VMID up and VHI up (the orders that bring VDD last, and the end of the VHI ramp), because the refresh gate rests low and the trickle guard pulls the trickle node down with it. That remains open.
