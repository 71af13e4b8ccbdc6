# Re-hold of the high side on a falling VMID: a capacitor (open)

After release FLOOR is tied to VMID, so a capacitor from VMID into the hold latch is a capacitor from the latch's own floor and moves nothing. What can re-hold is a capacitor from hold_hi to VHI: as FLOOR falls, it lifts hold_hi above FLOOR against the NMOS that holds hold_hi down.

Two attempts, both at fast with VMID dropped from 5 V to 0 in 1 us after release:

| attempt | change | hold_hi above FLOOR during the drop | result |
|---|---|---|---|
| 1 | 0.8 pF (20 x 20 um MIM) from hold_hi to VHI, hold_hi pull-down 0.42/20 | 0.46 V | no re-hold |
| 2 | as 1, with the free-side PMOS 0.42/10 and the low-side keeper 0.42/20 | 0.45 V | no re-hold |

The pull-down's gate drive is VHI - FLOOR, which grows as FLOOR falls, so even at 0.42/20 it sinks about 6 uA at 0.45 V while the capacitor delivers 4 uA; the latch needs several volts to flip. A capacitor can only serve drops of a microsecond or less, and a 1 ms sag gives nanoamperes. Neither change is kept.

When VMID returns after a collapse, the re-hold path from the detectors also loses: its cascodes are gated by FLOOR, which is the returning VMID, and the free-side PMOS sees VHI - FLOOR on its gate. The high side therefore stays released through a VMID collapse and return, and FLOOR follows VMID with VHI - FLOOR up to VHI meanwhile.
