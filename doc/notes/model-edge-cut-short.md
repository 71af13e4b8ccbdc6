# Model edges shorter than the transistors' at slow_hot

The first model bench gave rise_error_pct = 2.44 at slow_hot, with the model's mid-to-up edge at 15.15 ns against 15.53 ns for the transistors, although the stage run's own 10-90 % time gave exactly 15.53 ns for the fitted τ times ln 9.

Cause: the tx edge code reads each settled level in the last 2 ns before the next command. An exponential with τ = 7.1 ns that starts 12.9 ns after its command still lacks about 0.6 % of its step there, so its measured 90 % level is lower and is crossed about 0.35 ns early. The transistors' edge ends in a faster tail and has settled by then.

Fix: the extraction fits τ and the start so that the model's exponential, with the settled level read in the same window, crosses 10 and 90 % where the stage run does. The error at slow_hot fell to 0.56 %.
