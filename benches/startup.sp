* basil startup: six rail orders at 1 us ramps, one mismatch sample a run
.include orders.sp

.control
set num_threads=1
set state_good = 1
alterparam ramp=1e-6
alterparam hold=2e-6
foreach rail_order 1 2 3 4 5 6
  alterparam order=$rail_order
  reset
  save out vdd vmid vhi @m.xdut.xhigh.xpair.xcasc.msky130_fd_pr__pfet_g5v0d10v5[id]
  + @m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
  + @m.xdut.xlow.xcasc.msky130_fd_pr__nfet_g5v0d10v5[id]
  let stop_time = lead_time + 3 * slot_time + 1e-6
  tran 1n $&stop_time 0 5n

  * rails valid as the detectors define it: vdd 1.2 V, vmid 3.5 V, vhi - vmid between 3.5 V and 5.5 V
  let rails_valid = (v(vdd) gt 1.2) * (v(vmid) gt 3.5) * ((v(vhi) - v(vmid)) gt 3.5) * ((v(vhi) - v(vmid)) lt 5.5)
  let valid_time = vecmin(time + (1 - rails_valid))

  * every leg off until all rails are valid
  let legs = abs(@m.xdut.xhigh.xpair.xcasc.msky130_fd_pr__pfet_g5v0d10v5[id])
  let other_leg = abs(@m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id])
  let legs = (legs + other_leg + abs(legs - other_leg)) / 2
  let other_leg = abs(@m.xdut.xlow.xcasc.msky130_fd_pr__nfet_g5v0d10v5[id])
  let legs = (legs + other_leg + abs(legs - other_leg)) / 2
  let leg_run = vecmax(legs * (time lt valid_time))

  * then the output settles to vmid within 2 us
  let outside = abs(v(out) - v(vmid)) gt 0.05 * v(vmid)
  let last_outside = vecmax(outside * (time ge valid_time) * time)
  let good = (leg_run lt 10e-6) * (last_outside lt valid_time + 2e-6)
  echo "order $rail_order: leg $&leg_run A, last outside $&last_outside s, valid $&valid_time s, good $&good"
  if good lt 0.5
    set state_good = 0
  end
  destroy $curplot
end
let state_ok = $state_good
print state_ok
.endc
.end
