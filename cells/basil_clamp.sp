* power-on state clamp
.subckt basil_clamp vdd vmid vhi vss floor well hold_hi_b hold_hi hold_lo rel

* vdd detector
* weak keeper against the sense device: flips near 1.4 V of vdd at tt
xvdd_sense vdd_sense vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak keeper, 7 uA at full vmid
xvdd_keep_p vdd_sense vdd_ok vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds the released state once vdd is gone
xvdd_keep_n vdd_sense vdd_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum inverter
xvdd_inv_p vdd_ok vdd_sense vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvdd_inv_n vdd_ok vdd_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wake-up charge ratio, far above the node's own capacitance
xvdd_wake_a vdd_sense vmid sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xvdd_wake_b vdd_ok vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* vmid detector
* two diodes clamp the sense node near 1.9 V, the inverter trips about 1.3 V below vmid
xvmid_chain_1 vmid_sense vmid_sense vmid_chain_1 vmid_chain_1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvmid_chain_2 vmid_chain_1 vmid_chain_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 3 uA at 3.5 V
xvmid_keep_p vmid_sense vmid_ok vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvmid_keep_n vmid_sense vmid_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* strong pmos and weak nmos: the trip point follows vmid, and crosses the clamped sense node near 3.5 V
xvmid_inv_p vmid_ok vmid_sense vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvmid_inv_n vmid_ok vmid_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wake-up charge ratio
xvmid_wake_a vmid_sense vmid sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xvmid_wake_b vmid_ok vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* low-side conditions
* minimum nand and inverter
xok_nand_pa lo_ok_b vdd_ok vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok_nand_pb lo_ok_b vmid_ok vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok_nand_na lo_ok_b vdd_ok ok_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok_nand_nb ok_stack vmid_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok_inv_p lo_ok lo_ok_b vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok_inv_n lo_ok lo_ok_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* high-side latch, vhi over floor
* the set path stops two thresholds above floor, so high_free's pull-up must beat its pull-down there
xhigh_hold_p high_hold high_free vhi well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhigh_free_p high_free high_hold vhi well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long pull-downs only finish the swing
xhigh_hold_n high_hold high_free floor floor sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhigh_free_n high_free high_hold floor floor sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wakes holding: high_hold rises with vhi, high_free stays on floor
xhigh_wake_a high_hold vhi sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xhigh_wake_b high_free floor sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* high-side release, gated by the low-side conditions
* wide against the long latch pull-ups
* the floor-gated cascode stops the pull at floor plus a threshold, which also sets the vhi threshold
xset_block set_diode window_bad high_hold high_hold sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one diode more lifts the vhi threshold to about 3.5 V
xset_diode set_top set_top set_diode set_diode sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset_cascode_p set_mid floor set_top set_top sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset_cascode_n set_mid floor set_low vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset_switch set_low lo_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* high-side hold from the low-side conditions
xreset_cascode_p reset_mid floor high_free high_free sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_cascode_n reset_mid floor reset_low vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_switch reset_low lo_ok_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vhi - vmid above about 5.3 V at tt: block the release and reset the latch
* the chain ends on vmid, not floor, so the threshold is the same before and after release
* long devices limit the chain to a few uA while vmid is absent
xwindow_1 window_1 window_1 vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwindow_2 window_2 window_2 window_1 window_1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwindow_3 window_3 window_3 window_2 window_2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* nmos diodes below: a smaller drop each, to bring the threshold down to about 5.3 V
xwindow_4 window_3 window_3 window_4 window_4 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwindow_5 window_4 window_4 window_5 window_5 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwindow_6 window_5 window_5 vmid vmid sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* mirror of the last diode at sixteen times its current
xwindow_mirror window_drop window_5 vmid vmid sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.52 ps=2.52
* keeps window_ok at floor or above
xwindow_cascode window_drop floor window_ok window_ok sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.52 ps=2.52
* diode pull-up: carries the mirror's leakage and lets window_ok recover once the chain stops
xwindow_pullup window_ok window_ok vhi well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper lifts window_ok the last threshold to vhi, so the inverter draws nothing
xwindow_keep window_ok window_bad vhi well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum inverter
xwindow_inv_p window_bad window_ok vhi well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwindow_inv_n window_bad window_ok floor floor sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* resets the latch, far stronger than high_free's pull-up
xwindow_reset high_free window_bad floor floor sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* high-side outputs
* drives the stack switch and the hold pmos
xhold_hi_b_p hold_hi_b high_hold vhi well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold_hi_b_n hold_hi_b high_hold floor floor sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives one weak trickle gate
xhold_hi_p hold_hi high_free vhi well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_hi_n hold_hi high_free floor floor sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* floor switch, back to back with both bodies on the middle node
* 200 ohm in all with 4.75 V of drive at tt
xfloor_a floor floor_gate floor_mid floor_mid sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35
xfloor_b vmid floor_gate floor_mid floor_mid sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35

* floor switch gate
* held on the middle node, not on floor: with vmid absent, a gate at floor would turn the switch on
xfloor_drive_p floor_drive_top hold_hi vhi well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* keeps the driver's drain a threshold above floor while the gate sits low
xfloor_drive_cascode floor_gate floor floor_drive_top floor_drive_top sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clears the gate while floor stands above vmid
xfloor_clear_high floor_gate floor floor_mid floor_mid sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* clears the gate while the low side holds; weak, so the driver overrides it for the few ns before hold_lo falls
* the long device is the cascode: its lower leakage keeps the node between them from creeping above floor
xfloor_clear_cascode floor_gate floor floor_clear_mid floor_mid sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfloor_clear_hold floor_clear_mid hold_lo floor_mid floor_mid sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* decoupling for the pull-up gate charge, 4.5 pF in all
* split between vhi and vss so that floor follows vhi/2 while rails ramp with the switch open; only 0.5 pF goes to vmid,
* since a vmid ramp would otherwise drag floor with it
xfloor_cap floor vmid sky130_fd_pr__cap_mim_m3_1 w=15 l=17
xfloor_cap_high vhi floor sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xfloor_cap_low floor vss sky130_fd_pr__cap_mim_m3_1 w=30 l=33

* floor before release: held near vhi/2 by a stack from vhi and a stack to vss, both cut once released
* so floor stays near vhi - 5.5 V to 5.5 V whatever vmid does; both conduct while the clamp holds with vhi up

* upper stack: wide, for the 40 uA that charges floor's capacitors as vhi ramps in 1 us
xstack_switch stack_top hold_hi_b vhi well sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstack_1 stack_1 stack_1 stack_top stack_top sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstack_2 stack_2 stack_2 stack_1 stack_1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstack_3 stack_3 stack_3 stack_2 stack_2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstack_4 stack_4 stack_4 stack_3 stack_3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstack_5 stack_5 stack_5 stack_4 stack_4 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstack_6 floor floor stack_5 stack_5 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* lower stack: wide, for the charge that rail ramps couple into floor
* gated by rel: at ground while holding, even with vmid absent, and at vmid, so off, once floor joins vmid
xsink_switch sink_top rel floor floor sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_1 sink_top sink_top sink_1 sink_1 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_2 sink_1 sink_1 sink_2 sink_2 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_3 sink_2 sink_2 sink_3 sink_3 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_4 sink_3 sink_3 sink_4 sink_4 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_5 sink_4 sink_4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* high-side state down to vmid, taken from the outputs so the low side follows them
xdown_set_p down_set_top hold_hi vhi well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keeps the pmos drain a threshold above floor
xdown_set_cascode down_set_knee floor down_set_top down_set_top sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown_set_upper down_set_knee floor down_set_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* source rises to vmid minus a threshold, then the path stops
xdown_set_lower down_set_mid vmid low_free vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown_reset_p down_reset_top hold_hi_b vhi well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown_reset_cascode down_reset_knee floor down_reset_top down_reset_top sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown_reset_upper down_reset_knee floor down_reset_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown_reset_lower down_reset_mid vmid low_hold vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak latch, flipped by either path
xlow_free_p low_free low_hold vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlow_free_n low_free low_hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlow_hold_p low_hold low_free vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlow_hold_n low_hold low_free vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wakes holding
xlow_wake_a low_free vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xlow_wake_b low_hold vmid sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* low-side outputs
* minimum nand
xrel_nand_pa rel_b low_free vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrel_nand_pb rel_b lo_ok vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrel_nand_na rel_b low_free rel_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrel_nand_nb rel_stack lo_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* three translator gate pairs of about 1 um
xrel_p rel rel_b vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrel_n rel rel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two 2 um nmos gates
xhold_lo_p hold_lo rel vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_lo_n hold_lo rel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* well selector, vhi side gated by floor so vhi never meets an absent vmid across an oxide
xwell_high well floor vhi well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vmid side taken from floor so its gate at vhi stays within 5.5 V
xwell_mid well vhi floor well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends basil_clamp
