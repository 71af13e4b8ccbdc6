# Device stress through the brownout cases

The brownout bench writes every node voltage of each case to a binary rawfile with the expanded device listing, and its post runs the stress survey of the soa bench over that record. Every g5v0d10v5 device is read over the whole record, power-up included. The worst figure of each group of cases on the extracted leg is below (tt, then fast).

| cases | gate-source, V | gate-drain, V | drain-source, V | device |
|---|---|---|---|---|
| VDD drop and sag | 5.40, 5.68 | 5.38, 5.65 | 6.83, 6.91 | reset trigger NMOS of the mid and down one-shots, as in the soa bench |
| VMID drop, any VMID, any hold | 9.50, 10.0 | 9.50, 10.0 | 9.50, 10.0 | FLOOR switch (gate to source), xmb of the mid switch (gate to drain) |
| VMID sag, any VMID, any hold | 7.25, 7.63 | 7.26, 7.64 | 7.27, 7.72 | xtrickleen of the mid switch, xmb |
| VHI drop and sag | 6.56, 6.71 | 6.56, 6.71 | 7.22, 7.02 | xdown_cascode of the clamp (gate on FLOOR, source on down_mid) |

The VMID cases are the unheld high side of DR-18. Their gate-source and gate-drain figures equal VHI - FLOOR, because FLOOR, hold_hi and the mid switch's source follow VMID down while the gates tied to VHI stay up.

The VHI cases add a finding of their own. As VHI returns, the high side holds again and the upper stack lifts FLOOR above VMID before the low side cuts the lower stack free (6.3 to 6.7 V above ground near the end of the return), while the up path holds down_mid at ground. The FLOOR-gated cascode of the down path then sees FLOOR from gate to source and to drain for a few hundred nanoseconds. The survey's listing names extracted devices by number only, so the post prints each worst device's drain, gate and source nets.

Drain-source stays within 10.5 V in every case, so that row is met. The gate-source and gate-drain rows are unmet at both corners, and at fast the VDD cases miss them too, on the same one-shot node that the soa rows miss on.
