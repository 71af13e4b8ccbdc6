# Clamp devices at 5.7 to 5.9 V while the last rail ramps

In every rail order the clamp's set and sink switches, its set cascodes and the high-side hold latch see 5.7 to 5.9 V gate to source or gate to drain for a few tens of nanoseconds near the end of the last ramp (tt), and for several microseconds in the orders that bring VHI before VDD, where the hold latch and its outputs sit at 5.74 to 5.9 V. The soa bench lists each device with its time. The clamp is being reworked, and these figures are to be read again on the new one.
