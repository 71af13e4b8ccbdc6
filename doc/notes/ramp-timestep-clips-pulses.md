# Power-up runs clipped the first set pulse

In the six-order power-up bench the output never settled to VMID in the order VHI, VDD, VMID. The mid set pulse after release lasted 1 ns instead of 3.4 ns, so the mid-switch latch did not flip.

Cause: the ramp runs use a 5 ns maximum step, and ngspice's default truncation-error tolerance let the step stay near 0.5 ns through the one-shot's request latch, which then resolved wrongly. The same event with a 0.5 ns maximum step gave a full pulse.

Fix: the ramp benches set trtol = 1. The pulse is then 3.4 ns wide at a 5 ns maximum step, and the 9 us run takes 12 s instead of 80 s at a 0.5 ns step.

With gear integration, which the power-up benches later took up, the 1 us ramp runs keep full pulses at a 20 ns maximum step. Start-up at fast over two samples gave the same leg currents to 3 % and the same settling to 5 ns as at 5 ns, in 45 s a sample instead of 63 s.
