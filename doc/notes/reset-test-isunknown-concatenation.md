# Reset test counted every sample as unknown

The first run of the reset test gave unknown_outputs = 165, one for every sample, while each printed output read 0 or 1.

Cause: Icarus Verilog 13 returns true from `$isunknown` on a concatenation such as `{up, mid, down, busy}` even when every bit is known. On a single signal it answers correctly.

Fix: the test takes the reduction XOR of the outputs and compares it with `1'bx` using `===`, which is unknown whenever any bit is x or z. Removing busy from the reset branch in a copy of the sequencer then gave unknown_outputs = 8, so the check still sees an unknown output.
