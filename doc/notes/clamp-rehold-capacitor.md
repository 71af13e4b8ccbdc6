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

### Why the window failed with the third attempt

The third attempt's netlist was not kept, so its weak FLOOR-switch opener was added back alone: a cascode gated by VMID (w = 0.42, l = 4) from floor_gate to floor_open_mid, and an NMOS gated by hold_lo from there to VSS. The window bench at fast (schematic, two samples) then fails as before, with window_low at -6.0e-7 and -5.5e-7 and the clamp drawing 15.3 to 16.4 uA after the end of the VMID ramp, against 0.0351 to 0.0368 and 2.68 to 2.81 nA without it.

A run of the VMID-last order with every node saved shows the cause. hold_lo is high through the whole ramp, so the opener holds floor_gate and floor_mid near ground while the window decides. Without it, floor_gate sits at VMID, and once hold_hi begins to fall the driver lifts floor_gate by a threshold, the FLOOR switch closes and pulls FLOOR down to VMID, which lowers the taps and makes the release regenerative. With it, the driver's current (1.9 uA at 1000 us) goes through the opener into VSS, and the free-side PMOS, half on as hold_hi sags to 9.2 V, feeds hold_hi_b, which xfree_n passes into FLOOR (2.2 uA through xfree_boost). FLOOR and its taps then rise with VMID (5.00 V to 5.49 V while VMID goes from 4.6 V to 5.0 V), the window never sees VMID above tap_low by enough, and the latch never flips. The figure read as current after release is the stacks and the window still running (10 uA from VHI at the end of the record). The 48 uA recorded with the full third attempt is most likely the same hold plus its mirror, which was not rebuilt.

Gating the opener from vmid_sense instead of hold_lo, so that it acts only while the VMID detector holds (VMID below about 3.5 V), leaves the window alone: window_low 0.0351 to 0.0368, window_high 0.0340 to 0.0342 and 2.64 to 2.79 nA after release at fast over the same two samples. The opener was not run in the brownout bench, not drawn, and is not kept, because the re-hold that it serves still does not hold the mid switch off in receive.

After three attempts, keeping VHI - FLOOR within 5.5 V needs FLOOR to leave VMID before VMID has fallen by about 0.5 V at fast. A capacitive trigger on FLOOR can act only after FLOOR has fallen by about one PMOS threshold, and opening the switch then needs a pull-down referenced below floor_mid, which follows VMID down, so none of these devices reaches that with zero static current.

## Fourth attempt: a held copy of FLOOR and a native trip

The fourth attempt tried to catch the collapse itself. A copy of FLOOR is held on a 10 x 10 um MIM capacitor to VSS and follows FLOOR up through a p-well to n-diffusion diode (xcopy_diode), so it holds the peak of FLOOR less the diode's drop and never follows FLOOR down. A native NMOS (xtrip_sense, nfet_05v0_nvt, w = 10, l = 1, gate on the copy, source and body on FLOOR) conducts once FLOOR falls below the copy, pulls the trip node down from VHI through a copy-gated PMOS cascode against a weak VHI keeper, and trip turns on a PMOS (xtrip_lift) that lifts hold_hi to VHI. A second native NMOS (xtrip_open) clears the FLOOR switch's gate to the falling middle node, because the existing clear path has no drive while FLOOR still follows VMID. Nothing conducts while FLOOR sits at or above the copy, so the path draws no static current. The copy is not refreshed at command edges, and its trip is set by the diode's drop and the native threshold, not by VHI - 5.5 V.

Four variants ran in the brownout bench with the whole pulser from its schematics. The row before is the extracted leg, whose figures match the schematic's in the table of the third attempt.

| variant | copy, trip | case | VHI - FLOOR peak | above 5.5 V | legs | settle |
|---|---|---|---|---|---|---|
| before | | VMID drop, receive, tt | 9.50 V | 3.68 us | 289 uA | 0 |
| a | NMOS follower with its body on the copy, 5 V NMOS trip (w = 4) | VMID drop, receive, tt | 9.50 V | 3.69 us | 290 uA | 0 |
| b | NMOS follower with its body on VSS, 5 V NMOS trip (w = 10) | VMID drop, receive, tt | 7.67 V | 1.37 us | 287 uA | 0 |
| b | | VMID drop, transmit, tt | 7.67 V | 1.37 us | 0.08 uA | 0.11 us |
| c | diode copy, native trip | VMID drop, receive, tt | 6.66 V | 0.64 us | 1.33 uA | 0.10 us |
| c | | same at the low edge of VMID, tt | 6.91 V | 0.83 us | 284 uA | 0 |
| d | as c, with a native clear of the FLOOR switch | VMID drop, receive, tt | 5.81 V | 0.24 us | 1.32 uA | 0.11 us |
| d | | same at the low edge of VMID, tt | 6.05 V | 0.45 us | 284 uA | 0 (clamp held to the end) |
| d | | VMID drop, receive, fast | 5.92 V | 0.34 us | 0.35 uA | never |
| d | | same at the low edge of VMID, fast | 6.17 V | 0.56 us | 0.33 uA | never |

In variant a the follower's body junction dragged the copy down with FLOOR. In b the body effect left the copy 1.4 V below FLOOR, so FLOOR fell 2.3 V before the trip. With the diode and the native device the trip came after a fall of about 0.7 V at tt, the high side held within 0.1 us, the low side followed through the up path, and the mid switch was off before VMID returned, so legs and settling were met in the VMID drop in receive at tt.

Variant d is not kept, for three reasons. FLOOR still falls about 0.5 V during the 0.1 us that the trip and the switch take, so the peak stays above 5.5 V at both corners. The copy follows FLOOR up to VHI/2 while the stacks hold after the event, and the release then takes FLOOR down to VMID, which at fast and at the low edge of VMID puts FLOOR 0.03 to 0.14 V below the copy, enough for the native device to re-hold. The clamp then stays held to the end of the record (hold_hi 8.3 V at tt, 9.9 V at fast), the false re-hold that DR-29 predicts, so the output never settles. And the copy's distance from FLOOR is the diode's drop, which shrinks as the copy is left alone; in a long receive the native device would sit at zero gate drive. A trip that is set from VHI - 5.5 V, and a copy that the release itself refreshes, are what this attempt lacked.

### Copy sampled from the window's lower tap

Four more variants kept the native trip and changed where the copy comes from. All ran with the whole pulser from its schematics.

| variant | change from d | case | VHI - FLOOR peak | above 5.5 V | legs | settle |
|---|---|---|---|---|---|---|
| e | copy reset to VSS by an NMOS gated by hold_lo while the low side holds | | | | | |
| f | no diode; the copy (5 x 5 um) samples tap_low, 7/15 of VHI, through an NMOS gated by hold_hi while the clamp holds | VMID drop, receive, tt | 6.25 V | 0.57 us | 288 uA | 0 |
| f | | same at the low edge of VMID, tt | 6.50 V | 0.75 us | 284 uA | 0 |
| f | | VMID drop, receive, fast | 6.46 V | 0.73 us | 303 uA | 0 |
| f | | same at the low edge of VMID, fast | 6.77 V | 0.90 us | 300 uA | 0 |
| g | as f, copy 15 x 15 um, both native devices at w = 4 | VMID drop, receive, tt | 5.85 V | 0.27 us | 1.40 uA | 0.12 us |
| g | | same at the low edge of VMID, tt | 6.13 V | 0.51 us | 284 uA | 0 |
| h | as g, copy 10 x 10 um, sampled through a PMOS gated by rel | VMID drop, receive, tt | 5.93 V | 0.34 us | 288 uA | 0 |
| h | | same at the low edge of VMID, tt | 6.21 V | 0.57 us | 284 uA | 0 |

In e the copy diode conducts from FLOOR into the reset device, which held FLOOR near 1 V at power-up, and the run reached its 3-minute time-out. Sampling tap_low sets the trip at 8/15 of VHI below VHI, plus the native threshold, because the window only releases with VMID above tap_low. The copy then sits below FLOOR after every release and the clamp releases again normally after the event, which removes the false re-hold of d.

Three problems remain. After a 1 us ramp the taps have not settled when the clamp releases, so the copy is sampled 0.6 to 1.4 V below 7/15 of VHI (3.0 to 3.8 V against 4.43 V at tt) and the trip comes late. In f the gate capacitance of the two native devices pulled the copy down with FLOOR (4.52 V to 3.64 V during the fall at fast), which is why g uses a larger copy and narrower devices. And the trip, the lift of hold_hi and the opening of the FLOOR switch take 0.1 to 0.15 us together, during which VMID falls another 0.5 to 0.7 V, so no variant keeps VHI - FLOOR within 5.5 V. Legs and settling are met only when the high side holds again while VMID is still above about 3.8 V at tt, because the mid switch is then held from hold_lo, which needs VMID well above S. Variants g and h also overstress their own devices at power-up while the copy lags: xcopy_switch sees 7.48 V from gate to source in g, and xtrip_cascode 7.40 V in h. None of the variants is kept or drawn.

Variant g was also run over every VMID case of the brownout bench and through the window bench (whole pulser from its schematics).

| VMID cases, variant g | VHI - FLOOR peak | above 5.5 V | legs | settle |
|---|---|---|---|---|
| drop and sag, receive and transmit, tt | 5.80 to 5.86 V | 0.27 to 0.31 us | 0.03 to 1.40 uA | 0.11 to 0.12 us |
| drop and sag, receive and transmit, fast | 5.98 to 6.04 V | 0.45 to 0.51 us | 0.03 to 0.40 uA | 0.10 to 0.11 us |
| the same at the low edge of VMID, tt | 6.08 to 6.13 V | 0.51 to 0.61 us | 27 to 284 uA | 0 |
| the same at the low edge of VMID, fast | 6.26 to 6.33 V | 0.67 to 0.81 us | 27 to 299 uA | 0 |

At nominal VMID the high side holds again within the collapse, the low side follows, the mid switch is off before VMID returns, and the clamp releases once more at the lower edge of the window, so legs and settling are met in all eight cases at both corners. At the low edge the copy's lag after the 1 us power-up delays the trip until VMID is below about 3.8 V, and the mid switch then carries the load as VMID returns. The window bench at fast over two samples stays met (window_low 0.0322 to 0.0330, window_high 0.0338 to 0.0339, 2.71 nA after release) and shows the copy switch's load on tap_low as a release about 29 mV closer to VHI/2. In the receive bench at fast the quiescent current with variant g is 0.190 uA (0.018 uA from VHI), within the 0.5 uA row, although the copy there still sits about 0.6 V below FLOOR from the power-up lag rather than the 0.33 V that tap_low gives once settled.

A last variant i went the other way, with a 6 x 6 um copy and native devices of w = 1 (trip) and w = 2 (FLOOR switch clear), so that the copy settles sooner after power-up. The slower trip then came too late at tt: 6.14 V and 0.49 us with 288 uA of legs in the VMID drop in receive, and 6.39 V and 0.66 us with 284 uA at the low edge of VMID.
