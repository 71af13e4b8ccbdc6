# FLOOR dragged up by a VMID ramp

With all of FLOOR's decoupling on VMID, a VMID ramp carried FLOOR to 8.8 V and FLOOR-gated devices saw 9.8 V. Only 0.5 pF now goes to VMID, 2 pF to VHI and 2 pF to VSS, and FLOOR is held before release by one stack from VHI and one to VSS, both cut at release.

The 0.5 pF to VMID was dropped later with the redesign of the window, so FLOOR's decoupling is the two halves to VHI and VSS alone.
