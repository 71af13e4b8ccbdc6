# Pull-up turns on at release with a slow VMID last (open)

In the power-up bench at tt, order VHI, VDD, VMID with 1 ms ramps, the pull-up gate falls to FLOOR about 70 ns after the clamp releases, and OUT goes to VHI instead of VMID. The 1 us ramps of the same order release cleanly.

What was seen: before release the stacks hold FLOOR at 4.75 V while VMID is still ramping (4.02 V at release), so FLOOR steps down by 0.7 V when the FLOOR switch closes, in the same nanoseconds as the pull-up hold lets go. The mid command then arrives and its reset pulse reaches the pull-up latch, and the latch flips to set about 70 ns later with no set pulse seen. The coupling of the FLOOR step through the mirror cascodes, whose gates sit on FLOOR, is the likely path, but it is not proven.

Fix, not yet made: release the pull-up hold only after the FLOOR switch has settled, and close the FLOOR switch only once VMID is within a few hundred millivolts of the held FLOOR. The rows shoot_through and settle stay open until then.
