# Last mid edge lost in a VMID sag at the low edge of VMID

With VMID at the low edge of its range, a VMID sag to half in transmit never settles at slow (events 16 and 18 of the brownout bench on the extracted leg, 3 us unsettled to the end of the record). The same cases settle at tt, fast and slow_hot.

The burst of the bench runs into the start of the sag and ends with a down-to-mid command at 3.4 us, when VMID has fallen to about 3.2 V (4.28 V at the low edge at slow, falling at 2.1 V/us). The earlier mid commands of the burst still set the mid switch at 3.8 to 4.1 V, but the last one does not, so OUT stays at ground with the mid switch off. The VMID detector keeps its state down to about 1 V, so a sag to half never clears it, neither side of the clamp holds again, and no edge follows when VMID returns. The mid switch's bootstrap meanwhile tops up to VHI with S at ground, and the mid shifter sees BST - S, 9.0 V, from gate to source (xqn) and from drain to source (xqbn) to the end of the record.

A VDD loss is covered by the sequencer, whose first edges after VDD returns rewrite every latch. A VMID sag has no such edge, so it needs the re-hold of the high side once VMID returns and the release that follows it, which would present the held mid command as a fresh edge. That re-hold is the one recorded as the third attempt in the notes on the re-hold of the high side on a falling VMID, and it is not in the design. The figure stands in the brownout settle row.
