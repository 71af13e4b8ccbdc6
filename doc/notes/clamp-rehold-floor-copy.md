# Re-hold of the high side on a falling VMID: a held copy of FLOOR and a native trip (open)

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

## Copy sampled from the window's lower tap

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
