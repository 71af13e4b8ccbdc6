# CI ran past thirty minutes once the sequencer, model and flow came in

With the model, sequencer, reset and flow benches and the mid-switch fault added, `.ci/run` on a clean clone took 1966 s (commit 118cf67) against the 1800 s allowed. The whole pulser's spec check alone took 1800 s and its faults 141 s.

Cause: the runs add up to about 13,700 s on one core, over half of it in the two mismatch benches (startup 4940 s for 100 runs, wake 3430 s for 100 runs). Each rail order was set by `alterparam order` and `reset`, and every reset parses and expands the whole netlist again, about 2 s for the pulser. The project's rows were listed with the wake runs before the brownout, stress and runt rows, and signoff starts runs in the order of the rows, so the four brownout runs of about 290 s each started near the end and left cores idle there. The time of one run also changed by 10 to 20 % from one CI run to the next on this machine.

First fix (commit f7f4ec6): the rail sources are rewritten with `alter` for each order, from one table of slots in the rail file, with no new parse; the rows are listed with the longest runs first and the wake runs last; and the two configurations run side by side. The same figures came back within 2 % (leg currents of the start-up and wake benches, power-up and stress at tt). CI then took 1972 s: the runs took 14,300 s on one core in that run, longer than before in every bench, the unchanged ones too.

Second fix: the whole-pulser benches factor their matrix with KLU, which took 17 % off a start-up order, and the start-up, wake and power-up benches set their ramp and hold in control vectors, so no run parses its netlist twice. The wake bench's largest step went from 1 us to 2 us: over all 50 samples at fast, six orders each, the states were the same as with 1 us and the leg currents within 2.1 %, and the runs took 24 s in place of 33 s. With these, CI took 1658 s (commit b74098c): the spec check 1536 s, its faults 112 s, and the runs 12,190 s on one core (start-up 4660 s, wake 2510 s).

## The runs against a budget of core-minutes

On a machine about 2.4 times slower per core, CI failed: the brownout bench, twelve cases in one run with an 8-minute time-out, never finished. The budget is now every run's time-out at least three times its run here, no run over 5 minutes, and at most 100 core-minutes for the runs of one CI. `.ci/run` prints the sum over the innermost run folders of `build/signoff` (from the modification times of each folder's command line and its last file) and the longest run, and it now runs the two configurations one after another on every core, so that no run waits for a core inside its measured time.

The cuts, each compared before and after on the figures that the bench prints:

| bench | change | figures before and after | run |
|---|---|---|---|
| powerup | 1 ms orders at a 2 us step (was 0.2 us) | legs, rails and settling to 0.3 % at the four corners | 300 to 100 s |
| wake | 5 us step (was 2 us) | same states over four samples at slow and fast, legs within 2 % | 21 to 16 s |
| startup | 100 ns step (was 20 ns) | legs and settling to 3 % over four samples at slow and fast | about 10 % |
| tx | burst at 2.5 us (was 4 us) | edge, swing, energy and bootstrap to 0.5 % at tt, slow_hot and fast | a quarter fewer steps |
| brownout | one case a run, 18 cases | the twelve old cases to every printed digit at tt | longest run 44 s |
| runt, rx, soa, model, window, leg | see the note on the run time of the short benches | within a few percent | |

Tried and not kept, all on the start-up and wake benches, which hold the row counts that cost most:
- trtol = 3 with a 100 ns step at start-up: two of four samples at fast woke with milliamperes in a leg and never settled, which trtol = 1 does not show.
- trtol = 2 at start-up: four samples at fast matched trtol = 1 within 2 % in four fifths of the time, but it sits next to the failure at 3 and a one-shot change would move that edge, so it was not taken.
- trtol = 3 at wake: one order out of six woke wrong.
- reltol = 1e-3 at wake: one order woke with 4 mA in a leg.

Note that runs made outside signoff without its ngspice initialisation file (which sets the compatibility mode) gave other figures and other times, so every comparison above was repeated through `signoff sim`.

CI on a clean clone of commit 37d164e took 1399 s, and its runs summed 172.6 core-minutes, the longest 162 s (runt at fast). Start-up took 64.9 core-minutes for its 100 runs (39 s each, 29 s each when four ran at once), wake 32.0 for 100, brownout 28.9 for 72, soa 10.0, power-up 8.3, tx 5.6, runt 5.3, the faults 3.6, rx 3.3, window 2.5 for 54, flow 2.5, bipolar 2.2 and model 2.1. With eight runs at once each run is about a third slower than with four, so the same work summed 124 core-minutes at `-j 4` on the commit before the command path and the split brownout bench. The sum is over the budget, and the item stands in signoff/pending: three quarters of it is the mismatch and brownout runs, whose count the rows fix, and their per-run cost is set by the release events, where every latch and one-shot switches, not by the quiet holds.

A second CI on commit 8035837, with only the time-outs and documents changed, took 1549 s and summed 194.6 core-minutes, the longest run 184 s (runt at slow): the same runs took 5 to 45 % longer than in the first. Every time-out is now at least three times the longer of the two runs of its bench (start-up 4 minutes, power-up 9, runt 10, soa 8, rx 7, bipolar and model 3). A third CI on commit d991fbc, with those time-outs, took 1372 s and summed 172.1 core-minutes, the longest run 168 s (power-up at slow), while `make crossings` ran beside it on two cores for its first ten minutes.
