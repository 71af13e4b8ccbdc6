# Stock clock tree tripled the receive current

With the stock clock tree the sequencer drew about 250 uA from VDD in receive at the fast corner, where only the hold counter and the two clock-gate latches are clocked.

Cause: the tree builder used clkbuf_16 for every buffer, and its latency balancing added a chain of delay buffers on the ungated branch that feeds the clock-gate latches. These 15 buffers toggle at 100 MHz through every receive and took 376 uW of the 491 uW.

Fix: CTS_ARGS gives the tree builder clkbuf_2 and clkbuf_4 only, turns off latency balancing (-no_insertion_delay) and drops its dummy loads. The receive current fell to 88 uA at the fast corner. Balancing with small buffers alone gave 129 uA. Without balancing, the latches open earlier than the gated registers are clocked, so the enable paths into them borrow time (see the sequencer flow's notes on the figures).
