# Legs off read the cascode's inner-node charge as leg current

With rails valid and the release floor taken from the specification's ranges, startup at tt failed in the two orders with VDD last. The clamp released at VDD of about 1.54 V, between the release floor and valid rails, as it may. The mid switch then lifted OUT to VMID, and the pull-down cascode carried 30 uA for a few nanoseconds before the rails were valid. That current charged the cascode's own inner node from OUT. The pull-down NMOS below it stayed off.

The cascodes are gated from VMID and FLOOR and are always on, so they carry this charge on every move of OUT. The power-up benches now probe each leg at its switch next to its rail (the pull-up PMOS, the mid switch's OUT-side NMOS and the pull-down NMOS), which is the device that the legs-off definition names. The same run then read 0.6 uA at most.
