# Re-hold of the high side on a falling VMID: the detectors' re-hold made to win (open)

The third attempt left the collapse itself alone and made the detectors re-hold the high side as VMID returns, on top of the low-side re-hold after a VHI loss. A mirror (xrehold_diode, xrehold_enable, xrehold_cascode_q, xrehold_cascode_m, xrehold_set on new nets rehold_gate, rehold_switch and rehold_top) lifts hold_hi from the detectors' own current while the high side is released, and a weak VSS-referenced path gated by hold_lo (xfloor_open_cascode, xfloor_open on floor_open_mid) opens the FLOOR switch again, because floor_mid then sits at VMID and the existing clear path has no drive. Two earlier variants of the same idea only strengthened the pull-down on hold_hi_b: with the re-hold devices twice as wide and the free-side PMOS at l = 4, hold_hi_b reached 2.1 V above FLOOR, still above the threshold of xhold_n, before the VMID detector fired at 3.1 V; with the free-side PMOS at l = 20 and xhold_n at l = 8 the latch stopped halfway and drew 8 uA from VHI.

| case at tt, schematic | before | third attempt |
|---|---|---|
| VMID drop, VHI - FLOOR peak and time above 5.5 V | 9.5 V, 3.68 us | 9.5 V, 3.68 us |
| VMID sag, VHI - FLOOR peak and time above 5.5 V | 7.13 V, 3.37 us | 7.13 V, 3.37 us |
| VMID drop in transmit, legs and settling | 1.62 uA, never | 0.08 uA, 0.08 us |
| VMID drop in receive, legs | 288 uA | 288 uA |

The re-hold now happens, but only once VMID returns, so the stress during the collapse is unchanged. The window bench at fast over four samples then failed: window_low fell to -2.4e-6 (the release came at VMID = VHI/2, not at the lower edge) and the clamp drew 48 uA from VHI after release, so the release did not complete against the new paths; this was not traced further. The change is not kept.

## Why the window failed with the third attempt

The third attempt's netlist was not kept, so its weak FLOOR-switch opener was added back alone: a cascode gated by VMID (w = 0.42, l = 4) from floor_gate to floor_open_mid, and an NMOS gated by hold_lo from there to VSS. The window bench at fast (schematic, two samples) then fails as before, with window_low at -6.0e-7 and -5.5e-7 and the clamp drawing 15.3 to 16.4 uA after the end of the VMID ramp, against 0.0351 to 0.0368 and 2.68 to 2.81 nA without it.

A run of the VMID-last order with every node saved shows the cause. hold_lo is high through the whole ramp, so the opener holds floor_gate and floor_mid near ground while the window decides. Without it, floor_gate sits at VMID, and once hold_hi begins to fall the driver lifts floor_gate by a threshold, the FLOOR switch closes and pulls FLOOR down to VMID, which lowers the taps and makes the release regenerative. With it, the driver's current (1.9 uA at 1000 us) goes through the opener into VSS, and the free-side PMOS, half on as hold_hi sags to 9.2 V, feeds hold_hi_b, which xfree_n passes into FLOOR (2.2 uA through xfree_boost). FLOOR and its taps then rise with VMID (5.00 V to 5.49 V while VMID goes from 4.6 V to 5.0 V), the window never sees VMID above tap_low by enough, and the latch never flips. The figure read as current after release is the stacks and the window still running (10 uA from VHI at the end of the record). The 48 uA recorded with the full third attempt is most likely the same hold plus its mirror, which was not rebuilt.

Gating the opener from vmid_sense instead of hold_lo, so that it acts only while the VMID detector holds (VMID below about 3.5 V), leaves the window alone: window_low 0.0351 to 0.0368, window_high 0.0340 to 0.0342 and 2.64 to 2.79 nA after release at fast over the same two samples. The opener was not run in the brownout bench, not drawn, and is not kept, because the re-hold that it serves still does not hold the mid switch off in receive.

After three attempts, keeping VHI - FLOOR within 5.5 V needs FLOOR to leave VMID before VMID has fallen by about 0.5 V at fast. A capacitive trigger on FLOOR can act only after FLOOR has fallen by about one PMOS threshold, and opening the switch then needs a pull-down referenced below floor_mid, which follows VMID down, so none of these devices reaches that with zero static current.
