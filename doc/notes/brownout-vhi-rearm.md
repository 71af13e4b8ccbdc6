# Clamp never releases again after a VHI loss

With the redesigned clamp, a VHI drop or a VHI sag to VMID left the pulser stuck. The high-side hold latch is powered from VHI over FLOOR, so it cleared and woke holding as VHI returned, as the architecture intends. The low-side latch in the VMID domain saw nothing and stayed released, so rel stayed high, the sink switch kept the lower FLOOR stack cut, and the window had no current. The high side therefore held for good, the upper stack alone pulled FLOOR to 6.6 to 7.1 V, above the 5.5 V that devices between FLOOR and VSS may see, and OUT hung between 2.8 and 4.2 V on a mid switch whose bootstrap had run down. The brownout bench showed every VHI case unsettled at all four corners, on the extracted leg and on the schematic.

## Fix

Two paths now hold the low side after a VHI loss.

| devices | nets | action |
|---|---|---|
| xup_switch, xup_top, xup_cascode | up_switch, up_top, up_mid | while the high side holds (hold_hi_b at FLOOR), VHI drives up_mid to a threshold below FLOOR; the FLOOR-gated PMOS keeps VHI off the switch's gate-drain while released |
| xdown_reset, xup_reset | | up_mid pulls down_mid low, and released with it through xdown; down_mid in turn clears up_mid when the high side releases; both are weak (l = 4) so the driven path wins |
| xvhi_diode, xvhi_sense | vhi_clear | once VHI falls about two thresholds below released, released is pulled down into VHI; the diode blocks the reverse path, so a held latch is never lifted from VHI and nothing flows while VHI is up |

The up path alone acts only once VHI - FLOOR exceeds about two thresholds on the way back, by which time the mid latch, recharged from VMID, had turned the switch on for 24.6 uA at tt. The VHI-below-VMID path holds the low side during the drop itself, which removes that.

A first version sourced the up path from hold_hi. hold_hi has no pull-up of its own, so the reset device's current left the hold latch halfway (hold_hi 8.2 V, hold_hi_b 7.3 V, FLOOR 7.1 V) and it released again. A second version drove it from VHI through one PMOS gated by hold_hi_b, which works but puts VHI from gate to drain while released.

## Results at tt on the schematic, before the layout

| case | legs, uA | settle, us |
|---|---|---|
| VHI drop, receive | 0.09 (was 0.10) | 1.16 (never) |
| VHI drop, transmit | 1.32 | 1.17 (never) |
| VHI sag, receive | 239 (205) | 1.22 (never) |
| VHI sag, transmit | 238 | 1.22 (never) |

The clamp bench holds and releases (hold_ok = 1 at tt), and the window bench at fast over four samples gives the same edges as before (window_low 0.0355, window_high 0.0338, released_na 2.62 nA against 2.56 nA).

## Layout

The drawn leg has the seven devices. The five NMOS form a row of their own in the substrate below the low-side latch and the down path, and the up path's two PMOS stand over xdown_top and xwell_high in an n-well merged with theirs. The vdd detector's and the low-side latch's wake capacitors moved to the left end of the clamp to make room for the row's tracks, which must keep 1.2 um from a MIM bottom plate. The source of xvhi_sense reaches VHI on a metal3 track of its own along the bottom edge of the clamp.

| case | legs, uA | settle, us |
|---|---|---|
| VHI drop, receive | 0.78 | 1.43 |
| VHI drop, transmit | 0.84 | 1.45 |
| VHI sag, receive | 235 | 1.47 |
| VHI sag, transmit | 235 | 1.48 |

These are the brownout bench's VHI cases at tt on the extracted leg. At slow and slow_hot the VHI cases settle in 2.07 to 2.27 us, above the 2 us bound, against 1.76 to 1.79 us on the schematic leg at slow, and a VHI drop draws up to 52.9 uA from the rails at slow. At fast a VHI sag in transmit settles in 1.16 us when it is run alone, but stays unsettled when the bench runs it after the other eleven cases, so the mid edge after the release is marginal there. The wake bench at tt over two samples holds its state (state_ok = 1). The powerup, startup and soa benches have not been run with this change.

## What remains

In a VHI sag the mid switch is on with S at VMID. Its hold pulls G to S through devices gated by hold_lo and VMID, which then have no gate drive, so the switch cannot be held off from the VMID domain and it carries the load current (about 240 uA at tt) until the window releases again. Turning it off needs a reset of the mid latch from the BST domain, which only a command edge gives.
