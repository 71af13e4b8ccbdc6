* high-side leg as drawn: pull-up shifter, clamp and pull-up pair
.subckt basil_highside set rst out vdd vmid vhi vhi_pullup vss floor well hold_hi hold_lo rel

xclamp vdd vmid vhi vss floor well hold_hi_b hold_hi hold_lo rel basil_clamp

* full-size variant for the 40 um pull-up gate
xshift set rst hold_hi_b gate_on gate vhi floor well vmid floor vss basil_shifter lin=4 wq=0.42 wqb=1
* the pair has its own vhi run from the pad, so its switching current stays off the shifter and clamp
* the cascode gate follows FLOOR, which stays within 5.5 V of VHI when VMID is absent
xpair gate out vhi_pullup floor well basil_pullup
.ends basil_highside
