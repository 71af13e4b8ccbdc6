# Simulation stalls as S relaxes after a VMID drop

When VMID drops to zero in receive, S is left floating a little below ground (about -0.32 V at fast), held only by the deep n-well junction of the mid switch, the kit's ps2dn diode. As S relaxes upward through about -0.27 V, which is half the diode's junction potential, where its depletion capacitance changes form, ngspice cuts the time step to 1e-20 s and stops with a timestep too small, or grinds for ten minutes first. Removing the diode from a copy of the netlist lets the same run finish, and driving a lone diode through the same voltage does not stall.

At tt the stall went away once the refresh enable was cut while the clamp holds, since BST no longer slams to ground, and the runs complete. At fast it remains in the receive drop with trtol of 1, 3 and 7, and at slow_hot the transmit drop stops with a timestep too small as VMID starts to return, which has not been traced to the diode; gear integration, KLU, a larger gmin, rshunt and looser tolerances did not help at tt before that fix. The brownout bench carries an 8-minute limit, so a stall fails the run without holding CI. Keeping S from floating below ground after a VMID collapse, for example with the re-hold of the high side that the architecture plans, is the likely cure.
