# One-shot pulses fired two to four times

In the whole pulser at tt, each command edge gave two to four reset pulses on the down leg and a doubled set pulse on the mid leg, and one set pulse was cut to 1 ns so the mid switch never turned on.

Cause: the width timer of each pulse was restored by the pulse output itself. The pulse ends as soon as the request latch starts to clear, the timer then recharges at once, and the done signal was gone before the NAND request latch had regenerated. The half-cleared latch fell back to its set state and fired again. The edge triggers were also only about 0.9 ns wide, which is marginal for the same latch.

Fix: the timer's restore PMOS is gated by the request latch instead of the pulse, at l = 4, so done stays asserted about 2 ns after the latch clears. The two middle tap stages of every edge trigger are l = 2, which widens each trigger to about 1.5 ns.
