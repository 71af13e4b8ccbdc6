# Release at 1 ms ramps fell inside a long step

With the ratiometric clamp, power-up at fast in the order VMID, VHI, VDD at 1 ms ramps released at VDD of 1.23 V. In the step that held the release, the pull-up carried 7.4 mA for one sample, and the mid command's set pulse was lost, so OUT stayed at ground for 186 us after the rails were valid. The clamp and latches alone showed the same kind of failure at tt, where each maximum step from 1 us down to 0.1 us failed a different set of orders.

Cause: numerical. The release steps FLOOR and kicks every floating latch, and the 3 ns one-shot pulses that follow start from a 0.2 us step. With the default truncation-error bound the solver lands the latches on a wrong state, and with trtol = 1 alone it still clipped the pulse.

Fix: the 1 ms runs keep their 0.2 us maximum step and add reltol = 1e-4 to trtol = 1. The same order then released cleanly with legs under 1 nA and OUT settled before the rails were valid, in 42 s, where a 0.05 us step gave the same result in 150 s. The wake bench takes the same options. With them, a 1 us maximum step gave the same states and leg currents (to 1 %) as 0.2 us over four samples each at tt, slow and fast, and as 0.1 us at tt, in a fifth of the time, so the wake bench runs at 1 us. The whole-pulser power-up keeps 0.2 us, because its one-shots fire at the release.

Later, with gear integration in every ramp bench, the 1 ms runs of the whole pulser were run again at a 2 us maximum step with reltol = 1e-4 and trtol = 1. At the four corners every order gave the legs, rail currents and settling of the 0.2 us runs to 0.3 %, in a third of the time, so the power-up bench now runs its 1 ms orders at 2 us.
