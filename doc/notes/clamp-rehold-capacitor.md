# Re-hold of the high side on a falling VMID (open)

After release FLOOR is tied to VMID, so a capacitor from VMID into the hold latch is a capacitor from the latch's own floor and moves nothing. What can re-hold is a capacitor from hold_hi to VHI: as FLOOR falls, it lifts hold_hi above FLOOR against the NMOS that holds hold_hi down.

Two attempts, both at fast with VMID dropped from 5 V to 0 in 1 us after release:

| attempt | change | hold_hi above FLOOR during the drop | result |
|---|---|---|---|
| 1 | 0.8 pF (20 x 20 um MIM) from hold_hi to VHI, hold_hi pull-down 0.42/20 | 0.46 V | no re-hold |
| 2 | as 1, with the free-side PMOS 0.42/10 and the low-side keeper 0.42/20 | 0.45 V | no re-hold |

The pull-down's gate drive is VHI - FLOOR, which grows as FLOOR falls, so even at 0.42/20 it sinks about 6 uA at 0.45 V while the capacitor delivers 4 uA; the latch needs several volts to flip. A capacitor can only serve drops of a microsecond or less, and a 1 ms sag gives nanoamperes. Neither change is kept.

When VMID returns after a collapse, the re-hold path from the detectors also loses: its cascodes are gated by FLOOR, which is the returning VMID, and the free-side PMOS sees VHI - FLOOR on its gate. The high side therefore stays released through a VMID collapse and return, and FLOOR follows VMID with VHI - FLOOR up to VHI meanwhile.

## Third attempt: the detectors' re-hold made to win

The third attempt left the collapse itself alone and made the detectors re-hold the high side as VMID returns, on top of the low-side re-hold after a VHI loss. A mirror (xrehold_diode, xrehold_enable, xrehold_cascode_q, xrehold_cascode_m, xrehold_set on new nets rehold_gate, rehold_switch and rehold_top) lifts hold_hi from the detectors' own current while the high side is released, and a weak VSS-referenced path gated by hold_lo (xfloor_open_cascode, xfloor_open on floor_open_mid) opens the FLOOR switch again, because floor_mid then sits at VMID and the existing clear path has no drive. Two earlier variants of the same idea only strengthened the pull-down on hold_hi_b: with the re-hold devices twice as wide and the free-side PMOS at l = 4, hold_hi_b reached 2.1 V above FLOOR, still above the threshold of xhold_n, before the VMID detector fired at 3.1 V; with the free-side PMOS at l = 20 and xhold_n at l = 8 the latch stopped halfway and drew 8 uA from VHI.

| case at tt, schematic | before | third attempt |
|---|---|---|
| VMID drop, VHI - FLOOR peak and time above 5.5 V | 9.5 V, 3.68 us | 9.5 V, 3.68 us |
| VMID sag, VHI - FLOOR peak and time above 5.5 V | 7.13 V, 3.37 us | 7.13 V, 3.37 us |
| VMID drop in transmit, legs and settling | 1.62 uA, never | 0.08 uA, 0.08 us |
| VMID drop in receive, legs | 288 uA | 288 uA |

The re-hold now happens, but only once VMID returns, so the stress during the collapse is unchanged. The window bench at fast over four samples then failed: window_low fell to -2.4e-6 (the release came at VMID = VHI/2, not at the lower edge) and the clamp drew 48 uA from VHI after release, so the release did not complete against the new paths; this was not traced further. The change is not kept.

Three attempts are now recorded. Keeping VHI - FLOOR within 5.5 V needs FLOOR to leave VMID before VMID has fallen by about 0.5 V at fast. A capacitive trigger on FLOOR can act only after FLOOR has fallen by about one PMOS threshold, and opening the switch then needs a pull-down referenced below floor_mid, which follows VMID down, so none of these devices reaches that with zero static current.

