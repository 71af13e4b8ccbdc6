# CI ran past thirty minutes once the sequencer, model and flow came in

With the model, sequencer, reset and flow benches and the mid-switch fault added, `.ci/run` on a clean clone took 1966 s (commit 118cf67) against the 1800 s allowed. The whole pulser's spec check alone took 1800 s and its faults 141 s.

Cause: the runs add up to about 13,700 s on one core, over half of it in the two mismatch benches (startup 4940 s for 100 runs, wake 3430 s for 100 runs). Each rail order was set by `alterparam order` and `reset`, and every reset parses and expands the whole netlist again, about 2 s for the pulser. The project's rows were listed with the wake runs before the brownout, stress and runt rows, and signoff starts runs in the order of the rows, so the four brownout runs of about 290 s each started near the end and left cores idle there. The time of one run also changed by 10 to 20 % from one CI run to the next on this machine.

First fix (commit f7f4ec6): the rail sources are rewritten with `alter` for each order, from one table of slots in the rail file, with no new parse; the rows are listed with the longest runs first and the wake runs last; and the two configurations run side by side. The same figures came back within 2 % (leg currents of the start-up and wake benches, power-up and stress at tt). CI then took 1972 s: the runs took 14,300 s on one core in that run, longer than before in every bench, the unchanged ones too.

Second fix: the whole-pulser benches factor their matrix with KLU, which took 17 % off a start-up order, and the start-up, wake and power-up benches set their ramp and hold in control vectors, so no run parses its netlist twice. The wake bench's largest step went from 1 us to 2 us: over all 50 samples at fast, six orders each, the states were the same as with 1 us and the leg currents within 2.1 %, and the runs took 24 s in place of 33 s. With these, CI took 1658 s (commit b74098c): the spec check 1536 s, its faults 112 s, and the runs 12,190 s on one core (start-up 4660 s, wake 2510 s).
