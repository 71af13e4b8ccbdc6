# One-shot tap nodes rise above VMID

At fast, the soa bench puts 5.68 V from gate to source on the own-reset NAND of the mid one-shot during the burst. Its gate is set_tap5, the output of a tap inverter with 2 um channels. As that inverter's input rises, its own gate-drain capacitance lifts the lightly loaded output above VMID before the inverter switches, and the PMOS drain junction clamps it about 0.7 V above VMID. The older one-shot showed the same on its other-leg taps (5.64 V).

A load large enough to hold the bump under 0.5 V (about 30 fF a node) would slow each tap by several nanoseconds and move the break-before-make delay, so it is not a fix. The taps need their delay from something other than long channels.

## Fix

Every tap stage is now 0.42/1 NMOS and 0.84/1 PMOS, the size of the first stage, so no tap has a 2 um channel. The triggers are narrower, and the runt bench still ends every case at the last full command at fast (overlap 0.093 pC, extracted leg). In the soa bench at fast (extracted leg) the worst tap node now puts 5.38 V on the gate it drives (xrtrigbn2 of the down one-shot, 5.64 V before), and at ff, 0 C with VHI 10 V it puts 5.38 V.

The rows are still not met. The worst device is now the reset timer's inverter (xrtimer2n of the down one-shot), 5.637 V gate to source and 5.629 V gate to drain at fast with the original timer, and 5.573 V and 5.566 V (5.591 V and 5.583 V at ff, 0 C) once the timer's 0.42/4 restore PMOS was placed behind a short switch. Its gate is the timer node, which the restore lifts above VMID as the request latch sets (note on the short timer restore).

## Attempts

Each attempt was run as the tx case of the soa bench at fast on the netlist of CI's run at commit 9391bf5 (leg extracted), with the one-shot edited in that netlist and the soa script reading the burst alone.

1. Each 2 um tap stage of set_tap5 split into two 1 um devices in series, so that the output sees half the channel. Worst gate-source 5.64 V, still on set_tap5.
2. 10 fF on set_tap2, set_tap5, other_a2 and other_b2. Worst gate-source 5.64 V, now on the reset timer's inverter (xrtimer2n).
3. Both together, every 2 um tap stage split and 10 fF on the four taps and on both timer outputs. Worst gate-source 5.64 V, again on xrtimer2n.

The third run shows where the charge comes from. The timer node rtimer, which carries a 12 fF MIM capacitor, rose to 5.63 V as the reset pulse began, when rreq rose under the 0.42/4 restore PMOS. That device's channel, about 1.7 um² of gate, empties into the node. The same holds for every long-channel device whose gate swings fully while its drain sits at VMID, and the PMOS drain junction then holds each such node about 0.63 V above VMID. At VMID 5.0 V that is 0.13 V over the row, and at tt (VMID 4.75 V) the worst is 5.40 V. A fix must take the delays and hold times of the one-shot from short-channel devices with explicit capacitors, which changes every pulse width and is left to a redesign of the one-shot. None of the three edits is kept.

The same bench first read 7.5 V from gate to drain on an inner node of a request-latch NAND. That figure was numerical: the node floated between two off devices, and with trapezoidal steps it drifted volts above VMID. With gear integration, as in the other ramp benches, it stays within its rails.
