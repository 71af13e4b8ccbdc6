# Release held back by the down path's own reset

The powerup bench at tt missed settle with 37.8 us in the two orders that ramp VHI last at 1 ms (orders 1 and 3). The high-side latch flipped at VHI 8.92 V, but OUT reached VMID only at VHI 9.42 V, 38 us after the rails were valid.

## Cause

The down path took its supply from hold_hi_b, so the latch's own 0.42/1 pull-up fed it. Against it stood xdown_reset, still driven by up_mid, which the up path had charged to 3.5 V while the high side held and which nothing discharged once the up path turned off. The two settled at a fight. hold_hi_b sagged to 7.0 V, down_mid stood at 1.2 to 1.5 V, and xup_reset, whose gate is down_mid, discharged up_mid in subthreshold. The pair flipped only when the rising VHI tipped the balance. At fast and slow the balance tipped earlier.

## Fix

The down path now has its own switch from VHI (xdown_switch, gated by hold_hi), with its floor-gated PMOS cascode, exactly as the up path has. hold_hi_b no longer carries it, and the path overrides xdown_reset at once. On the extracted leg with this device added by hand, order 1 at 1 ms released at VHI 8.93 V with OUT at VMID before the rails were valid. In the drawn leg the switch stands over xwell_mid, beside the up path's two PMOS, in the n-well they share.
