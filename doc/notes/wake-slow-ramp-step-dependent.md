# Latches woke by numerical noise at 1 ms ramps

The clamp and latches alone, with the first-cut clamp and six rail orders at 1 ms ramps, were run at tt on two mismatch samples with maximum steps of 1, 0.5, 0.2 and 0.1 us. Each step gave a different set of failing orders, with milliamperes in a leg for part of the record and every gate off again at the end. At these ramps the wake-up charge current is a few nanoamperes, so a latch that relies on it sits near balance and the solver's own error decides its state.

The fix belongs in the latches: each must wake in its hold state by the sizing of its devices, not by the charge of its wake-up capacitors alone. The bench keeps a 0.2 us maximum step, and the row stays open until the clamp and latches wake the same way at 0.2 and 0.1 us.
