# Floating node under the FLOOR switch's driver

The soa bench on the extracted leg at fast read 6.56 V from gate to drain on xfloor_drive_p in the order with VHI first, against 5.5 V. The schematic had not shown it.

## Cause

While the clamp holds, hold_hi sits at VHI, so xfloor_drive_p is off, and its cascode is off too, since floor_drive_top is below FLOOR. Nothing defines the node between them. On the schematic it followed VHI through the switch's overlap capacitance. The extracted wiring adds 2.5 fF to rel and 2.9 fF to VSS, which held it near 3.5 V as VHI came up first.

## Fixes tried

1. A 4 x 4 um MIM capacitor from VHI to floor_drive_top. It kept the node up in the soa runs, but in the window bench's 1 ms VHI ramp its displacement current passed through the cascode into floor_gate, which only weak devices hold low. The FLOOR switch crept on, FLOOR was dragged to VMID at VHI 7.25 V, and the upper window edge moved from 0.033 to 0.096 of VHI.
2. An NMOS from floor_drive_top to FLOOR with its gate on hold_hi. It held the node at FLOOR while the clamp held, but at the start of the release, with hold_hi a threshold below VHI, the driver and this device conducted together and pushed about 1 uA into FLOOR, which only the stacks hold. FLOOR rose, the window moved against the release, and in the window bench's 1 ms VMID ramp the latch never flipped (window_low 0, 8.9 uA still drawn from VHI at the end).
3. The kept fix: a diode-connected NMOS from FLOOR to floor_drive_top (xfloor_drive_clamp, 2/0.5, in the FLOOR p-well). It catches the node about 0.3 V below FLOOR and is off once the driver lifts the node above FLOOR, so it never feeds FLOOR. With it added to the extracted netlist, the soa runs at fast read at most 5.28 V from gate to drain on xfloor_drive_p over the six orders, and the window bench at tt keeps both edges (0.030 to 0.035 of VHI over 50 samples) with 1.1 nA drawn after the release. In the drawn leg it stands above xhold_n and xfree_n in their p-well, whose deep n-well was raised to the height of the floor switch's.

On the drawn leg, in the CI run of the commit that recorded the crossings (9391bf5), the soa runs at fast read at most 5.37 V from hold_hi to floor_drive_top over the six orders, read from that run's waveforms.
