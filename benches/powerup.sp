* basil powerup: six rail orders at 1 us and 1 ms ramps
.include orders.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach ramp_time 1e-6 1e-3
  let ramp_length = $ramp_time
  let slot_time = ramp_length + hold_time
  foreach rail_order 1 2 3 4 5 6
    alter @vvdd[pwl] = (lead_time + vdd_slots[$rail_order] * slot_time) * on_shape + ramp_length * ramp_shape + level_vdd * level_shape
    alter @vvmid[pwl] = (lead_time + vmid_slots[$rail_order] * slot_time) * on_shape + ramp_length * ramp_shape + level_vmid * level_shape
    alter @vvhi[pwl] = (lead_time + vhi_slots[$rail_order] * slot_time) * on_shape + ramp_length * ramp_shape + level_vhi * level_shape
    let stop_time = lead_time + 3 * slot_time + 1e-6
    * the release of a 1 ms run falls in a long step, and needs the tight relative tolerance of the wake bench;
    * with it a 2 us step gave the legs, rails and settling of a 0.2 us step to 0.3 % at the four
    * corners, in a third of the time
    if $ramp_time gt 1e-5
      option reltol=1e-4
      tran 10n $&stop_time 0 2u
    else
      option reltol=1e-3
      tran 1n $&stop_time 0 20n
    end
    wrdata powerup_{$ramp_time}_{$rail_order}.txt all
    destroy $curplot
  end
end
.endc
.end
