# High side unheld through a VMID collapse

The brownout bench at tt drops VMID to zero and sags it to half, in receive and in transmit. FLOOR follows VMID through the closed FLOOR switch, so VHI - FLOOR reaches 9.45 V for a drop and 7.11 V for a sag, above 5.5 V for 3.7 and 3.4 us, as the design review predicted for a VMID sag after release. While VMID is at zero, VHI delivers 340 uA into the VMID pin (146 uA at half), by a path not yet traced, and as VMID returns the mid switch carries up to 289 uA before the release floor is reached (5.5 mA in transmit). The fix to try first is the one the architecture names: a capacitor from VMID into the high-side hold latch that re-holds it on a falling VMID.
