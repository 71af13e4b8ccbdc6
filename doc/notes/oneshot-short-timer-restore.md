# Short timer restore let the set pulse fire again

The 0.42/4 restore PMOS of the width timers empties its channel into the timer node as the request latch sets, and lifts that node about 0.55 V above VMID at fast, which puts 5.54 V on the next inverter. Replacing it with a 0.42/0.5 device removed the overshoot and cut the chain energy at tt from 32.8 pJ to 26.4 pJ of one-shot supply, but in the model bench's chain run at tt the down leg's set pulse fired again every 4.5 ns while its command stood: done ended before the request latch had cleared. A 0.42/2 restore gave the same refire. Both were dropped, and the restore stays at 0.42/4.

Two ways of keeping the restore slow without a long channel were tried in the command-chain testbench: four 0.42/0.5 PMOS in series with their gates on ground, and a high-resistance poly resistor (0.35 um by 100 um) in series with a short restore. Each made the transient five to twenty times slower than the original cell, too slow for the whole-pulser benches, and neither was run to the end.

A short restore whose gate is the request latch delayed through two minimum inverters, the first loaded by a 2 x 2 um MIM capacitor, held done about a nanosecond longer and still let the down leg's set pulse fire twice at tt in the model bench's chain run. A 0.42/4 restore holds done because it recharges the timer node slowly, over several nanoseconds, and a delayed fast restore does not reproduce that.

## Kept

The 0.42/4 restore now sits between VMID and a 0.42/0.5 switch, both gated by the request latch, and the switch drives the timer node. Most of the long device's channel charge lands on the node between the two (0.9 V above VMID, on no gate), and the slow recharge that holds done is kept. The switch still conducts while the long device turns off, so the timer node rises 0.57 V above VMID instead of 0.64 V. In the soa bench at fast (extracted leg) the reset timer's inverter reads 5.573 V gate to source (5.637 V before), and 5.591 V at ff, 0 C (5.632 V before). The runt, tx, powerup and start-up benches were run again on this cell and stay met.

Gating the long device by the pulse itself, so that it turns off only after the switch, kept the timer node down at tt but lost the pull-down's set pulse at slow_hot in the model bench (the mid to down edge moved 0.05 V), and it was not kept.
