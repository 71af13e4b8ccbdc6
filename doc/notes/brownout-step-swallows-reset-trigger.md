# Reset trigger lost in one long step when VDD returns

In one CI run the brownout bench stopped at slow with "valid rails never regained", in the VDD drop in transmit. After VDD returned, the mid command set the mid switch but the pull-up was never reset, so 5.8 mA flowed from VHI into VMID and the 1 ohm source resistors held VHI 6 mV below 9.0 V to the end of the record.

## Cause

The sequencer holds up through the VDD loss and returns to mid with VDD. The translators flipped up_m down and mid_m up as VDD crossed their threshold, and under trapezoidal integration ngspice covered the whole flip in one step of 2.8 ns. The up one-shot's reset triggers are windows of about 1.5 ns between an edge and its delayed copy, and both the rising mid_m window and the delayed falling up_m window fell inside that step, so the reset request latch never saw a trigger. Dropping either of two unrelated clamp devices from the netlist moved the steps and hid the fault, which marks it as numerical. The same case under gear integration, or with a 2 ns maximum step, reset the pull-up and settled at mid.

## Fix

The brownout bench now uses gear integration, as the power-up, start-up, wake and soa benches already do through their common rails and fixture. The run time of the case is unchanged (30 s against 27 s).
