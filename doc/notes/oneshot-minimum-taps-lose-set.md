# Minimum tap stages with MIM capacitors lost set pulses

The l=2 middle stages of the edge taps and the l=2 fifth stage of the own-edge chain were replaced by minimum 0.42/0.5 stages, with a 1.5 x 1.5 um MIM capacitor on the output of each slow stage to keep the trigger widths. In the command-chain testbench with gear integration and 0.2 ns steps the pulses were right at tt (break before make 2.6 to 2.8 ns) and the one-shot nodes stayed at most 0.30 V above VMID. The model bench's chain run at tt (trapezoidal, 0.5 ns steps) then lost the mid leg's set pulse after every down to mid edge, as did the same variant without capacitors at fast in the testbench. The trigger that these stages form is too close to the request latch's regeneration time to depend on the integration method, so the change was not kept. The middle stages are now at l=1, the size of the first stage.
