# Hold counter missed setup at slow through a half-adder chain

The first flow of the sequencer ended with −0.12 ns of setup slack at the slow corner (ss_n40C_1v60). The worst path ran from the state register through the load multiplexer and `next_receive - 1` into the hold counter.

Cause: the platform's adder map turns the 16-bit decrement into a ripple of the kit's half adders, 0.36 ns a stage at slow, about 5 ns in all.

Fix: the flow leaves ADDER_MAP_FILE empty, so abc maps the decrement as plain logic. In the final flow the hold counter's worst path has 1.0 ns of slack at slow.
