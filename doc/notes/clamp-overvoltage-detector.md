# Over-voltage detector leaks and misses its window (open)

The detector that holds FLOOR open while VHI - VMID is too high is a diode chain from VHI to VMID with a mirror. A chain moves about one decade of current per 0.5 V. With five PMOS and one NMOS diode it tripped near 5.8 V and leaked 185 nA. With three and three it trips near 5.3 V at tt but leaks 473 nA at tt and about 21 uA at fast, and at fast (VHI - VMID = 5.0 V) it never lets the clamp release. It needs a sharper comparator with no static current. The quiescent rows and every fast-corner function row stay open until then.
