* power-on state clamp
.subckt basil_clamp vdd vmid vhi vss floor well hold_hi_b hold_hi hold_lo rel

* vdd detector
xvdd_sense vdd_sense vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvdd_keep_p vdd_sense vdd_ok vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvdd_keep_n vdd_sense vdd_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvdd_inv_p vdd_ok vdd_sense vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvdd_inv_n vdd_ok vdd_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvdd_wake_a vdd_sense vmid sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xvdd_wake_b vdd_ok vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* vmid detector
xvmid_chain_1 vmid_sense vmid_sense vmid_chain vmid_chain sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvmid_chain_2 vmid_chain vmid_chain vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvmid_keep_p vmid_sense vmid_ok vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvmid_keep_n vmid_sense vmid_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvmid_inv_p vmid_ok vmid_sense vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvmid_inv_n vmid_ok vmid_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvmid_wake_a vmid_sense vmid sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xvmid_wake_b vmid_ok vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* floor stacks, cut by the release
xstack_switch stack_6 hold_hi_b vhi well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstack_6 stack_5 stack_5 stack_6 stack_6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstack_5 stack_4 stack_4 stack_5 stack_5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstack_4 floor floor stack_4 stack_4 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstack_3 stack_2 stack_2 floor floor sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* below stack_2, so that stack_2 and the taps float up to floor once released
xsink_switch sink_top rel stack_2 stack_2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstack_2 stack_1 stack_1 sink_top sink_top sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstack_1 vss vss stack_1 stack_1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* taps at 7/15 and 8/15 of vhi: five units across stack_4 to stack_2
* thin-oxide low-threshold units: each sees vhi/15 between any two terminals, and a 5 V unit
* at 0.6 V carries tens of pA at ss 0 C, far too little to follow a vhi ramp
xtap_5 tap_9 tap_9 stack_4 stack_4 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtap_4 tap_high tap_high tap_9 tap_9 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtap_3 tap_low tap_low tap_high tap_high sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtap_2 tap_6 tap_6 tap_low tap_low sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtap_1 stack_2 stack_2 tap_6 tap_6 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26

* window: the tail current is steered through three pairs, and reaches the ok branch only
* when both detectors have fired and tap_low < vmid < tap_high
xtail tail stack_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdetect_vdd detect_mid vdd_ok tail vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdetect_vmid steer_low vmid_ok detect_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* takes the tail whenever vmid or a detector is missing
xdetect_ref bad stack_2 tail vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlower_vmid steer_high vmid steer_low vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlower_tap bad tap_low steer_low vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupper_tap ok tap_high steer_high vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupper_vmid bad vmid steer_high vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ok against bad on the high side: the mirror of the bad current holds hold_hi up, the ok current pulls it down
* gated one unit above floor, so the pull stops near floor
xok_cascode hold_hi stack_4 ok vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbad_cascode bad_high stack_4 bad vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbad_diode bad_high bad_high vhi well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbad_mirror hold_hi bad_high vhi well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* high-side hold latch, vhi over floor: hold_hi at vhi and hold_hi_b at floor while holding
* no pull-up on hold_hi, so the window alone decides; the wake cap holds it until the stacks conduct
xhold_n hold_hi hold_hi_b floor floor sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfree_p hold_hi_b hold_hi vhi well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* feeds the down path once released, so hold_hi_b stays up while it overrides xdown_reset
xfree_boost hold_hi_b hold_hi vhi well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfree_n hold_hi_b hold_hi floor floor sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_wake_a hold_hi vhi sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xhold_wake_b hold_hi_b floor sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* hold again once a detector holds; the pmos cascode stops the pull a threshold above floor
xrehold_cascode_p rehold_mid floor hold_hi_b well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrehold_cascode_n rehold_mid floor rehold_low vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrehold_vdd rehold_low vdd_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrehold_vmid rehold_low vmid_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* floor switch, back to back with both bodies on the middle node
xfloor_a floor floor_gate floor_mid floor_mid sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35
xfloor_b vmid floor_gate floor_mid floor_mid sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35

* floor switch gate
* turns on as soon as hold_hi falls: floor then moves to vmid, which takes the window further in
xfloor_drive_p floor_drive_top hold_hi vhi well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloor_drive_cascode floor_gate floor floor_drive_top floor_drive_top sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* floor_drive_top floats between two off devices while the clamp holds, and wire capacitance to rel
* and vss left it near 3.5 V, 6.5 V under hold_hi; this diode from floor catches it about 0.3 V below
* floor, and is off once the driver lifts the node at the release
xfloor_drive_clamp floor floor floor_drive_top floor sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* held on the middle node: with vmid absent, a gate at floor would turn the switch on
xfloor_clear_high floor_gate floor floor_mid floor_mid sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak, so the driver overrides it until hold_lo falls; the long device is the cascode, whose
* lower leakage keeps the node between them from creeping above floor
xfloor_clear_cascode floor_gate floor floor_clear_mid floor_mid sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfloor_clear_hold floor_clear_mid hold_lo floor_mid floor_mid sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* floor decoupling, split so that floor follows vhi/2 while the rails ramp
xfloor_cap_high vhi floor sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xfloor_cap_low floor vss sky130_fd_pr__cap_mim_m3_1 w=30 l=33

* low side follows hold_hi_b, so it waits for the latch to finish; the path stops a threshold below vmid
xdown_top down_top floor hold_hi_b well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown_cascode down_top floor down_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown down_mid vmid released vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low side holds again whenever the high side holds, so a vhi loss re-arms the window
* up_mid pulls down_mid, and released with it through xdown; each path resets the other, weakly
xup_switch up_switch hold_hi_b vhi well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* floor-gated, so xup_switch never sees vhi from gate to drain
xup_top up_top floor up_switch well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_cascode up_top floor up_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_reset up_mid down_mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdown_reset down_mid up_mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* low-side latch, wakes holding
xlow_keep_p released hold_lo vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlow_keep_n released hold_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlow_clear_vdd released vdd_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlow_clear_vmid released vmid_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds the low side once vhi falls two thresholds below released; the diode blocks the
* reverse path, so a held latch is never pulled up from vhi
xvhi_diode released released vhi_clear vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvhi_sense vhi_clear vmid vhi_guard vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* floor-gated guard: with vhi up and vmid absent it stops vhi_guard a threshold below floor, so the sense
* gate on vmid sees at most floor from its source, not vhi
xvhi_guard vhi_guard floor vhi vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlow_wake released vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* low-side outputs
* the 16 um mid-switch hold and the pull-down hold
xhold_lo_p hold_lo released vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_lo_n hold_lo released vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three translator gate pairs of about 1 um
xrel_p rel hold_lo vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrel_n rel hold_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* well selector, vhi side gated by floor so vhi never meets an absent vmid across an oxide
xwell_high well floor vhi well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vmid side taken from floor so its gate at vhi stays within 5.5 V
xwell_mid well vhi floor well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends basil_clamp
