# Sequencer through the OpenROAD flow

`flow/run` builds the transmit sequencer (`rtl/basil_sequencer.sv`) on sky130_fd_sc_hd through the stock OpenROAD flow (`$FLOW_HOME`, platform sky130hd), from RTL to the final layout, and then times it, checks its routing and measures its receive current on that layout. It is the bench `flow` of `signoff/basil.toml`, run once for all corners, and `make flow` runs it alone.

## Inputs

| file | what it sets |
|---|---|
| `flow/config.mk` | design, slang front end, corners slow (ss_n40C_1v60) and fast (ff_n40C_1v95), 30 % core utilisation, 0.1 ns setup and hold repair margins, the clock tree's buffers, seed 7, two threads |
| `flow/constraint.sdc` | 100 MHz clock, 2 ns input and output budgets outside the block, a buf_2 driving each input, 0.02 pF on each output, derate 0.95 early and 1.05 late |
| `flow/receive_tb.sv` | a burst of four return-to-mid periods at 5 MHz, then 2000 ticks of the receive window dumped to a VCD |

ss_n40C_1v60 is the slow view because it is slower than ss_100C_1v60 at 1.6 V (temperature inversion). ff_n40C_1v95 is the fastest view that the kit has; it has none at 1.98 V.

## What the bench does

1. `make finish` of the stock flow into the run folder.
2. On the final database: `drt::check_drc` and `check_antennas`. The figure `violations` is DRC markers plus antenna pin violations.
3. For each corner alone, its one Liberty file with the final database, the extracted SPEF and the SDC, with propagated clocks: `report_worst_slack -max` and `-min`, printed as `setup_slack_CORNER_ns` and `hold_slack_CORNER_ns`.
4. The routed netlist with the kit's functional cell models in Icarus, through `flow/receive_tb.sv`. It stops with an error if the burst does not give four up and four down pulses, or if the sequencer leaves receive inside the window.
5. `report_power` at the fast corner with that window's activity, divided by the fast view's nominal voltage (1.95 V), printed as `receive_current_ua`.

A report that is missing, a count that is not printed once, a slack that is not a number or is unconstrained, or an OpenROAD error stops the bench with an error, so no figure is printed. `tests/test_flow.py` runs the report readers of `figures/flow.py` on the written cases in `tests/cases/flow_*`.

## Results

From CI's run of `signoff run signoff/basil.toml` on commit 37d164e (flow), which gave the figures of the run on commit b74098c to every printed digit:

| figure | value | row |
|---|---|---|
| violations | 0 | route_violations, at most 0 |
| setup_slack_slow_ns | 0.00 | setup_slack_slow, at least 0 |
| hold_slack_slow_ns | 0.47 | hold_slack_slow, at least 0 |
| setup_slack_fast_ns | 1.93 | setup_slack_fast, at least 0 |
| hold_slack_fast_ns | 0.15 | hold_slack_fast, at least 0 |
| receive_current_ua | 88.2 at fast, 1.95 V | none; printed beside the quiescent row |

In the run on b74098c the flow took 166 s of wall time from RTL to the final layout on two threads, beside seven simulations, and the bench 171 s in all. The final design has 922 instances in 6364 um² (608 cells and 5145 um² after synthesis), of which 85 are flip-flops and latches and 15 clock buffers.

The setup slack at slow reads 0.00 ns because its worst endpoint is the D input of the hold gate's latch, which borrows time. The path arrives at 7.24 ns, 1.84 ns after the latch opens, against 4.73 ns that it may borrow. The borrowed time is charged to the gate's AND input, whose gated-clock setup check has 2.61 ns of slack at slow. The flow's repair, which aims for 0.1 ns of slack, reports RSZ-0062 ("Unable to repair all setup violations") on the same latch input for the same reason.

## Receive current

In the receive window only the hold counter's 16 flip-flops, their clock gate and the part of the tree that feeds the two gate latches switch. At fast the report splits 172 uW as 90 uW in the flip-flops and latches (87 uW of it internal power), 58 uW in the clock network and 24 uW in logic. The 88 uA is above the 15 to 20 uA that the architecture estimated for counting the receive time; it is printed beside the quiescent row, which covers the pulser's transistor blocks, and is not judged by any row.

The stock clock tree drew 2.8 times as much in receive, and the first flow missed setup through the kit's half adders. Both are described in the design notes (`doc/notes/flow-*.md`).
