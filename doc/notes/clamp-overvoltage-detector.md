# Over-voltage detector leaked and missed its window

The detector that held FLOOR open while VHI - VMID was too high was a diode chain from VHI to VMID with a mirror. A chain moves about one decade of current per 0.5 V. With five PMOS and one NMOS diode it tripped near 5.8 V and leaked 185 nA. With three and three it tripped near 5.3 V at tt but leaked 473 nA at tt and about 21 uA at fast, and at fast (VHI - VMID = 5.0 V) it never let the clamp release.

The chain is gone. The release window now compares VMID with taps at 7/15 and 8/15 of VHI on the FLOOR stacks, using the stacks' own current, which the release cuts off. The receive current at fast fell from 21.6 uA to 0.195 uA.
