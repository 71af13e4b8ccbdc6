# Simulation stalls as S relaxes after a VMID drop

The brownout bench stopped in the VMID drop in receive with "Timestep too small" at 5.0 to 5.2 us, naming BST, the load source or a node of the mid shifter, at tt on the extracted leg and on the schematic alike.

## Cause in the kit's diode model

S is the cathode of the mid switch's deep n-well diode to the substrate (the kit's ps2dn). The sidewall part of that model's junction charge has a step where the diode reaches a forward bias of FC·PB, about 0.27 V at tt. A lone diode driven across that point by a voltage ramp shows it: the current jumps from 24 nA to 18 uA and then rings in sign at every step under trapezoidal integration. With perim=0 the step is gone, and it scales with the perimeter. A node held only by this diode and by leakage cannot cross the step, so ngspice cuts its time step to nothing. Any event that pushes S more than about 0.27 V below ground and then leaves it floating therefore stalls the run.

## What pushed S below ground

In receive the mid switch is on and S follows VMID down. The refresh gate is pulled down through a cascode whose gate was VMID, and with S also at VMID that cascode has no drive, so the refresh gate lagged S by about 1 V as S fell at 4.75 V/us. The refresh switch then conducted from BST into the falling VMID pin (23 uA at 3.9 us), BST sagged below the enable threshold, the enable pull-up turned on, and the refresh switch dumped BST from 6.2 V to ground in about 15 ns. G fell with BST, the switch opened, and the 4 pF bootstrap pulled the isolated S to -0.40 V, from which it relaxed through the diode until the step stopped the run. The same path carried the steady current from VHI into the VMID pin: the trickle, fully on once FLOOR and hold_hi follow VMID down, fed BST, and the leaking refresh switch passed it on (43 uA from VHI at 3.9 us).

## Fix

The refresh pull-down cascode (xencasc) is now gated by BST instead of VMID. BST stands at least 3.3 V above S whenever G or OUT is high, so the refresh gate is held at S in the mid and up states whatever VMID does, and the switch no longer dumps BST. In the down state BST sits near VMID, so the cascode works as before, and its gate-source and gate-drain voltages stay within BST - S. With this change the twelve brownout cases run to the end at tt, slow, slow_hot and fast, and tx and rx keep their figures.

## What remains

S still goes below ground in a VMID drop in transmit, where the last commands fail at low VMID and leave every leg off. The refresh then holds BST at the falling VMID, and the bootstrap's displacement current (4 pF at 4.75 V/us, about 19 uA) flows out of S and OUT through the 20 kOhm load, so both sit 0.3 to 0.6 V below ground until VMID is gone. This is a real event that forward-biases the deep n-well by a few hundred millivolts. The runs cross the step there because OUT's load resistor drives S, but a change that isolates S in that state can bring the stall back.

With the dump gone, BST stays near VHI through a VMID collapse while S follows VMID to ground, so the switch sees up to VHI from gate to source until VMID returns, where before the dump it saw about 7 V. Both come from the trickle running while hold_hi follows the collapsed FLOOR, which is the unheld high side of DR-18.
