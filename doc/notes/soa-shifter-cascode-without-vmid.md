# Pull-up shifter input cascodes overstressed without VMID

The set and reset cascodes of the pull-up shifter have their gates on VMID. With VHI up and VMID absent their drains follow the idle mirror near FLOOR plus a threshold, so they see 9.0 V gate to drain at tt and 9.7 V at fast for as long as VHI stands alone. This is the case that the design review raised for gates tied to VMID. Their gates must come from FLOOR, or from the higher of VMID and FLOOR, and the shifter is shared with the mid-switch latch, whose own cascodes stay within the limit.
