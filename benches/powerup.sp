* basil powerup: six rail orders at 1 us and 1 ms ramps
.include orders.sp

.control
set num_threads=1
set worst_shoot = 0
set worst_leg = 0
set worst_settle = 0
foreach ramp_time 1e-6 1e-3
  alterparam ramp=$ramp_time
  foreach rail_order 1 2 3 4 5 6
    alterparam order=$rail_order
    reset
    save out vdd vmid vhi vvdd#branch vvmid#branch vvhi#branch vload#branch
    + @m.xdut.xhigh.xpair.xcasc.msky130_fd_pr__pfet_g5v0d10v5[id]
    + @m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
    + @m.xdut.xlow.xcasc.msky130_fd_pr__nfet_g5v0d10v5[id]
    let stop_time = lead_time + 3 * slot_time + 1e-6
    * at a 1 us step the latches can jump state within one long step, so 0.2 us
    if $ramp_time gt 1e-5
      tran 10n $&stop_time 0 0.2u
    else
      tran 1n $&stop_time 0 5n
    end

    * rails valid as the detectors define it: vdd 1.2 V, vmid 3.5 V, vhi - vmid between 3.5 V and 5.5 V
    let rails_valid = (v(vdd) gt 1.2) * (v(vmid) gt 3.5) * ((v(vhi) - v(vmid)) gt 3.5) * ((v(vhi) - v(vmid)) lt 5.5)
    let valid_time = vecmin(time + (1 - rails_valid))

    * largest leg current before all rails are valid
    let legs = abs(@m.xdut.xhigh.xpair.xcasc.msky130_fd_pr__pfet_g5v0d10v5[id])
    let other_leg = abs(@m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id])
    let legs = (legs + other_leg + abs(legs - other_leg)) / 2
    let other_leg = abs(@m.xdut.xlow.xcasc.msky130_fd_pr__nfet_g5v0d10v5[id])
    let legs = (legs + other_leg + abs(legs - other_leg)) / 2
    let leg_run = vecmax(legs * (time lt valid_time))

    * rail-to-rail current over the last microsecond of each hold, load excluded
    let shoot_run = 0
    foreach slot_index 1 2 3
      let window_end = lead_time + $slot_index * slot_time
      let window_start = window_end - 1e-6
      unlet avg_vdd avg_vmid avg_vhi avg_load
      meas tran avg_vdd avg i(vvdd) from=$&window_start to=$&window_end
      meas tran avg_vmid avg i(vvmid) from=$&window_start to=$&window_end
      meas tran avg_vhi avg i(vvhi) from=$&window_start to=$&window_end
      meas tran avg_load avg i(vload) from=$&window_start to=$&window_end
      let rail_sum = abs(avg_vdd) + abs(avg_vmid + avg_load) + abs(avg_vhi)
      let shoot_run = (shoot_run + rail_sum + abs(shoot_run - rail_sum)) / 2
    end

    * output within 5 % of the mid rail once all rails are valid
    let outside = abs(v(out) - v(vmid)) gt 0.05 * v(vmid)
    let last_outside = vecmax(outside * (time ge valid_time) * time)
    let settle_run = (last_outside - valid_time + abs(last_outside - valid_time)) / 2

    echo "order $rail_order, ramp $ramp_time s: leg $&leg_run A, rails $&shoot_run A, settle $&settle_run s"
    let previous = $worst_shoot
    let worst = (previous + shoot_run + abs(previous - shoot_run)) / 2
    set worst_shoot = "$&worst"
    let previous = $worst_leg
    let worst = (previous + leg_run + abs(previous - leg_run)) / 2
    set worst_leg = "$&worst"
    let previous = $worst_settle
    let worst = (previous + settle_run + abs(previous - settle_run)) / 2
    set worst_settle = "$&worst"
    destroy $curplot
  end
end
let shoot_ua = $worst_shoot * 1e6
let leg_ua = $worst_leg * 1e6
let settle_us = $worst_settle * 1e6
print shoot_ua leg_ua settle_us
.endc
.end
