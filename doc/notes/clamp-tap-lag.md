# Window taps lagging a VHI ramp at slow

The five tap units run at VHI/15 each. As g5v0d10v5 PMOS at 0.6 V they carry tens of pA at ss 0 C, so with VHI ramping over 100 us, and even over 1 ms, the taps lagged the ramp by up to 0.3 V and the upper edge read 0.004 of VHI at slow. The units are now pfet_01v8_lvt, W 0.84 L 8, which is legal because no two terminals of a unit are more than VHI/15 apart. They carry 11 nA at slow and 0.28 uA at fast (the stack carries 1.8 and 4.6 uA), and follow the ramp.
