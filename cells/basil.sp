* the whole pulser
.subckt basil up mid down out vdd vmid vhi vhi_pullup vss

* translators
xtup up mid down rel up_m vdd vmid vss basil_translator
xtmid mid up down rel mid_m vdd vmid vss basil_translator
xtdown down up mid rel down_m vdd vmid vss basil_translator

* one-shots
xosup up_m mid_m down_m set_up rst_up vmid vss basil_oneshot
xosmid mid_m up_m down_m set_mid rst_mid vmid vss basil_oneshot
xosdown down_m up_m mid_m set_down rst_down vmid vss basil_oneshot

* high-side leg
xhigh set_up rst_up out vdd vmid vhi vhi_pullup vss floor well hold_hi hold_lo rel basil_highside

* mid switch and its latch
* smaller variant, so each flip draws little charge from BST
xshiftmid set_mid rst_mid bst gate_mid gate_mid_b bst s bst vmid vmid vss basil_shifter lin=6 wq=1 wqb=0.42
xmidsw gate_mid out s bst vmid vhi vss hold_lo hold_hi floor basil_midswitch

* pull-down leg
xlow set_down rst_down hold_lo out vmid vss basil_pulldown

* estimated wire loads
cout out vss 60f
cgatemid gate_mid s 15f
chold hold_lo vss 20f
crel rel vss 15f
.ends basil
