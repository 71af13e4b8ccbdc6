# Simulation stalls after a long VMID drop in transmit

The brownout cases with a long hold were first a VMID drop at the low edge of the VMID range, held at zero for 20 us, in receive and in transmit. The transmit case stopped at tt on the extracted leg with "Timestep too small" at 24.004 us, 4 ns after VMID began to return, naming the load source. A 5 ns maximum step and a gmin of 1e-11 stopped at the same instant.

The cause is the one described in the note on the simulation stall as S relaxes after a VMID drop. In transmit the last commands fail at low VMID and leave the mid switch off, and the bootstrap's displacement current takes S below ground while VMID falls. Over a 2 us hold OUT's load resistor still drives S back across the deep n-well diode's charge step at about 0.27 V of forward bias. Over 20 us S creeps up through the diode's leakage alone and was at -0.282 V when VMID returned (OUT 0 V, G -0.289 V, BST 5 mV), right at that step, so the returning VMID could not push it across.

The case was replaced by a VMID sag in transmit with the same long hold, which keeps S above ground, and the drop with the long hold is run in receive. Both run at tt (14 s and 38 s). A VMID drop in transmit with a long hold still cannot be simulated, and nothing holds S at or above ground in that state.
