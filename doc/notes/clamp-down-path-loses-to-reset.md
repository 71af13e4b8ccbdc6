# Release held back by the down path's own reset

The powerup bench at tt missed settle with 37.8 us in the two orders that ramp VHI last at 1 ms (orders 1 and 3). The high-side latch flipped at VHI 8.92 V, but OUT reached VMID only at VHI 9.42 V, 38 us after the rails were valid.

## Cause

The down path takes its supply from hold_hi_b, so the latch's own 0.42/1 pull-up fed it. Against it stood xdown_reset, still driven by up_mid, which the up path had charged to 3.5 V while the high side held and which nothing discharged once the up path turned off. The two settled at a fight. hold_hi_b sagged to 7.0 V, down_mid stood at 1.2 to 1.5 V, and xup_reset, whose gate is down_mid, discharged up_mid in subthreshold. The pair flipped only when the rising VHI tipped the balance. At fast and slow the balance tipped earlier.

## Fixes tried

1. A switch from VHI gated by hold_hi, feeding the down path as the up path is fed. The order 1 run at 1 ms released at VHI 8.93 V, but the clamp bench at tt then ended with the high side half flipped (hold_hi 7.5 V, hold_hi_b 4.9 V). A PMOS on hold_hi conducts a threshold into the latch's flip, so the low side released, rel cut the lower FLOOR stack through the sink switch, and the window's pull on hold_hi stopped before the latch had finished. The low side must wait for hold_hi_b.
2. The kept fix: the down path stays on hold_hi_b, and a second pull-up of hold_hi_b (xfree_boost, 1/0.5 beside the 0.42/1 xfree_p) carries it. hold_hi_b now stays at VHI while the path overrides xdown_reset. The order 1 run at 1 ms on the extracted leg, with this device added to the netlist, released at VHI 8.93 V with OUT at VMID before the rails were valid, and the clamp bench at tt holds and releases. In the drawn leg xfree_boost stands over xwell_mid, beside the up path's two PMOS, in the n-well they share, and its drain joins hold_hi_b on the up path's metal4 drop.
