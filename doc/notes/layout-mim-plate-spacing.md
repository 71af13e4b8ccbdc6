# MIM bottom plates need 1.2 um from other metal3

The kit's KLayout deck keeps a MIM bottom plate at least 1.2 um from any other metal3 (capm.2b), well beyond the 0.3 um metal3 spacing. The wake-up capacitors first stood 0.64 um apart and 0.5 um from their tracks. Plates now keep 1.3 um from each other and from every track. A top plate is reached on metal4 alone, because a via3 dropped on it lands on the bottom plate.
