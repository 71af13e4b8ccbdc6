# One-shot tap nodes rise above VMID

At fast, the soa bench puts 5.68 V from gate to source on the own-reset NAND of the mid one-shot during the burst. Its gate is set_tap5, the output of a tap inverter with 2 um channels. As that inverter's input rises, its own gate-drain capacitance lifts the lightly loaded output above VMID before the inverter switches, and the PMOS drain junction clamps it about 0.7 V above VMID. The older one-shot showed the same on its other-leg taps (5.64 V).

A load large enough to hold the bump under 0.5 V (about 30 fF a node) would slow each tap by several nanoseconds and move the break-before-make delay, so it is not a fix. The taps need their delay from something other than long channels. The row stays open until then.

The same bench first read 7.5 V from gate to drain on an inner node of a request-latch NAND. That figure was numerical: the node floated between two off devices, and with trapezoidal steps it drifted volts above VMID. With gear integration, as in the other ramp benches, it stays within its rails.
