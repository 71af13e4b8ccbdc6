* basil wake: the clamp and the latches alone, six rail orders at 1 ms ramps, one mismatch sample a run
.include rails.sp

* the release steps floor and kicks every floating latch, and at the default truncation-error bound
* a long step there lands the latches on a wrong state
.option trtol=1 reltol=1e-4
* gear integration: with trapezoidal steps the current of the pull-up's own vhi pin rang at tens of
* microamperes for many steps after each turn-off, read as leg current
.option method=gear

* one-shot outputs at rest, each held low by its pulse driver
rsetup set_up 0 5k
rrstup rst_up 0 5k
rsetmid set_mid 0 5k
rrstmid rst_mid 0 5k
rsetdown set_down 0 5k
rrstdown rst_down 0 5k

* latches, legs and clamp as the pulser wires them
xhigh set_up rst_up out vdd vmid vhi vhi_pullup 0 floor well hold_hi hold_lo rel basil_highside
xshiftmid set_mid rst_mid bst gate_mid gate_mid_b bst s bst vmid vmid 0 basil_shifter lin=6 wq=1 wqb=0.42
xmidsw gate_mid out s bst vmid vhi 0 hold_lo hold_hi floor basil_midswitch
xlow set_down rst_down hold_lo out vmid 0 basil_pulldown

* release gates of the three translators
xrelp1 gated1 rel vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreln1 gated1 rel 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelp2 gated2 rel vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreln2 gated2 rel 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelp3 gated3 rel vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreln3 gated3 rel 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the pull-up pair's own vhi pin, tied to vhi as on the board; its current is the pull-up's
vpullup vhi vhi_pullup 0

* estimated wire loads, as in the pulser
cout out 0 60f
cgatemid gate_mid s 15f
chold hold_lo 0 20f
crel rel 0 15f

* transducer
rload out 0 20k
cload out 0 15p

.save vhi s rel vmid xhigh.gate gate_mid xlow.drive
+ i(vpullup)
+ @m.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xlow.xpd.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set num_threads=1
set all_good = 1
set worst_leg = 0
let ramp_length = 1e-3
let slot_time = ramp_length + hold_time
foreach rail_order 1 2 3 4 5 6
  alter @vvdd[pwl] = (lead_time + vdd_slots[$rail_order] * slot_time) * on_shape + ramp_length * ramp_shape + level_vdd * level_shape
  alter @vvmid[pwl] = (lead_time + vmid_slots[$rail_order] * slot_time) * on_shape + ramp_length * ramp_shape + level_vmid * level_shape
  alter @vvhi[pwl] = (lead_time + vhi_slots[$rail_order] * slot_time) * on_shape + ramp_length * ramp_shape + level_vhi * level_shape
  let stop_time = lead_time + 3 * slot_time + 1e-6
  * with the tight tolerances a 1 us step gave the same states and leg currents as 0.2 and 0.1 us, 2 us the
  * same states as 1 us in all 50 samples at fast, six orders each, and 5 us the same states as 2 us
  * over four samples each at slow and fast, with leg currents within 2 %
  tran 10n $&stop_time 0 5u

  * no leg may conduct at any time: no command ever arrives
  let legs = abs(i(vpullup))
  let other_leg = abs(@m.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id])
  let legs = (legs + other_leg + abs(legs - other_leg)) / 2
  let other_leg = abs(@m.xlow.xpd.msky130_fd_pr__nfet_g5v0d10v5[id])
  let legs = (legs + other_leg + abs(legs - other_leg)) / 2
  let leg_run = vecmax(legs)

  * every gate off and the clamp released at the end
  let last = length(time) - 1
  let gates_off = (v(xhigh.gate)[last] gt v(vhi)[last] - 0.5) * (v(gate_mid)[last] lt v(s)[last] + 0.5) * (v(xlow.drive)[last] lt 0.5)
  let released = v(rel)[last] gt v(vmid)[last] - 0.5
  let good = (leg_run lt 10e-6) * gates_off * released
  echo "order $rail_order: leg $&leg_run A, gates off $&gates_off, released $&released"
  if good lt 0.5
    set all_good = 0
  end
  let previous = $worst_leg
  let worst = (previous + leg_run + abs(previous - leg_run)) / 2
  set worst_leg = "$&worst"
  destroy $curplot
end
let state_ok = $all_good
let leg_ua = $worst_leg * 1e6
print state_ok leg_ua
.endc
.end
