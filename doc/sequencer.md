# Transmit sequencer

The transmit sequencer (`rtl/basil_sequencer.sv`) issues the one-hot up, mid and down commands of the pulser from a 100 MHz clock on sky130_fd_sc_hd. A start strobe launches a burst of a set number of periods, after which the sequencer holds mid through a wait and a receive time and then returns to idle. Every command and busy come straight from flip-flops, so they change only at a rising clock edge.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | 100 MHz clock |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | start strobe, one clock wide |
| mode | in | 1 | 0 return to mid, 1 bipolar |
| quarter_ticks | in | 8 | quarter period in clock ticks (5 for 5 MHz) |
| pulse_count | in | 8 | periods in the burst |
| wait_ticks | in | 16 | ticks at mid after the burst, before receive |
| receive_ticks | in | 16 | ticks at mid for receive |
| up, mid, down | out | 1 each | one-hot level command to the pulser |
| busy | out | 1 | high from the start until receive ends |

## Operation

A start that is high at a rising edge while the sequencer is idle is taken at that edge. The settings are captured at the same edge, so they may change during the burst without effect. Up and busy are asserted from that edge, and each level then lasts a whole number of ticks:

| mode | one period | ticks a period |
|---|---|---|
| 0, return to mid | up, mid, down, mid, each quarter_ticks | 4 × quarter_ticks |
| 1, bipolar | up for 2 × quarter_ticks, down for 2 × quarter_ticks | 4 × quarter_ticks |

After the last period the command is mid for wait_ticks and then for receive_ticks, and busy falls at the edge that ends receive. Busy is therefore high for 4 × quarter_ticks × pulse_count + wait_ticks + receive_ticks ticks. In return-to-mid mode the last quarter of the burst is already mid, so mid lasts one quarter longer than wait and receive together.

A start while busy is ignored, including one at the edge where busy falls. A start in the first tick with busy low is taken. A zero quarter_ticks or pulse_count skips the burst and leaves wait and receive, with busy high over them. A zero wait_ticks or receive_ticks skips that phase, and a start with every setting at zero leaves the sequencer idle with busy low.

Reset is asynchronous. It sets the command to mid and clears busy at once, and the sequencer waits for a new start after rst_n is released.

## Clock gating

The sequencer has two latch-based clock gates, each a latch that is open while clk is low and an AND gate. The burst gate clocks the state, the burst counters, the captured settings and the output flip-flops. It runs only on the edge that takes a start, during the burst, and on the last tick of wait and of receive. The hold gate clocks the 16-bit counter that times wait and receive, and runs only in those phases and on the edge that loads it. Through a long receive only the hold counter and its gate switch, and an idle sequencer clocks no flip-flop at all. The flow's power report gives the receive current from these gates.

## Verification

| bench | tool | figure | checks |
|---|---|---|---|
| sequencer | Verilator, with the pulser's real-number model on the commands | failures | command sequence and each level's length in both modes, one-hot at every edge, busy, the model's output at each level, gated clock edges, starts while busy, zero, shortest and longest settings, reset in each phase |
| reset | Icarus Verilog | unknown_outputs | x or z on up, mid, down or busy at every clock from reset onwards, through a release and two bursts |

The sequencer bench builds its expected schedule from the settings alone and compares it with the commands seen at each falling clock edge. The model is read from its typical-corner parameter file with VDD 1.8 V, VHI 9.5 V and VMID 4.75 V. The model's output is judged at the end of every burst level that lasts 5 ticks or more, and must be within 5 % of VHI of the level's rail. Through wait and receive it must stay within 5 % of VMID from 5 ticks after the command went to mid. The bench counts the edges of both gated clocks in every case and expects 1 + 4 × quarter_ticks × pulse_count burst-gate edges, plus one for each of wait and receive that is not zero, and wait_ticks + receive_ticks hold-gate edges. Both benches run once, at the typical corner, and `make sequencer` and `make reset` run them.

## Results

Both benches were run with `signoff sim signoff/basil.toml BENCH --corner tt`.

| bench | figure | limit | result | notes |
|---|---|---|---|---|
| sequencer | failures | 0 at most | 0 | 3873 checks, 30 s with the build; largest model error 0.149 V at a burst level and 0.035 V in wait or receive |
| reset | unknown_outputs | 0 at most | 0 | 165 samples, 48 ticks of burst after release |

The planted fault `tests/faults/sequencer_no_return_to_mid.patch` removes the return to mid at the end of a burst, so a bipolar burst leaves down asserted through wait and receive. Applied to a copy of the project, it gives failures = 27 on the sequencer bench, and signoff's fault check in CI's run on commit b74098c found the same 27 and the row sequencer_bench missed.
