# Clamp never releases again after a VHI loss

With the redesigned clamp, a VHI drop or a VHI sag to VMID left the pulser stuck. The high-side hold latch is powered from VHI over FLOOR, so it cleared and woke holding as VHI returned, as the architecture intends. The low-side latch in the VMID domain saw nothing and stayed released, so rel stayed high, the sink switch kept the lower FLOOR stack cut, and the window had no current. The high side therefore held for good, the upper stack alone pulled FLOOR to 6.6 to 7.1 V, above the 5.5 V that devices between FLOOR and VSS may see, and OUT hung between 2.8 and 4.2 V on a mid switch whose bootstrap had run down. The brownout bench showed every VHI case unsettled at all four corners, on the extracted leg and on the schematic.

## Fix (schematic only)

Two paths now hold the low side after a VHI loss.

| devices | nets | action |
|---|---|---|
| xup_switch, xup_top, xup_cascode | up_switch, up_top, up_mid | while the high side holds (hold_hi_b at FLOOR), VHI drives up_mid to a threshold below FLOOR; the FLOOR-gated PMOS keeps VHI off the switch's gate-drain while released |
| xdown_reset, xup_reset | | up_mid pulls down_mid low, and released with it through xdown; down_mid in turn clears up_mid when the high side releases; both are weak (l = 4) so the driven path wins |
| xvhi_diode, xvhi_sense | vhi_clear | once VHI falls about two thresholds below released, released is pulled down into VHI; the diode blocks the reverse path, so a held latch is never lifted from VHI and nothing flows while VHI is up |

The up path alone acts only once VHI - FLOOR exceeds about two thresholds on the way back, by which time the mid latch, recharged from VMID, had turned the switch on for 24.6 uA at tt. The VHI-below-VMID path holds the low side during the drop itself, which removes that.

A first version sourced the up path from hold_hi. hold_hi has no pull-up of its own, so the reset device's current left the hold latch halfway (hold_hi 8.2 V, hold_hi_b 7.3 V, FLOOR 7.1 V) and it released again. A second version drove it from VHI through one PMOS gated by hold_hi_b, which works but puts VHI from gate to drain while released.

## Results at tt on the schematic

| case | legs, uA | settle, us |
|---|---|---|
| VHI drop, receive | 0.09 (was 0.10) | 1.16 (never) |
| VHI drop, transmit | 1.32 | 1.17 (never) |
| VHI sag, receive | 239 (205) | 1.22 (never) |
| VHI sag, transmit | 238 | 1.22 (never) |

The clamp bench holds and releases (hold_ok = 1 at tt), and the window bench at fast over four samples gives the same edges as before (window_low 0.0355, window_high 0.0338, released_na 2.62 nA against 2.56 nA). The powerup, startup, wake and soa benches were not run with this change, and the drawn leg still has the old clamp, so the extracted runs do not see it until the layout is redrawn.

## What remains

In a VHI sag the mid switch is on with S at VMID. Its hold pulls G to S through devices gated by hold_lo and VMID, which then have no gate drive, so the switch cannot be held off from the VMID domain and it carries the load current (about 240 uA at tt) until the window releases again. Turning it off needs a reset of the mid latch from the BST domain, which only a command edge gives.
