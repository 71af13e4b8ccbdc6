* basil startup: six rail orders at 1 us ramps, one mismatch sample a run
.include orders.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let hold_time = 2e-6
let slot_time = ramp_length + hold_time
foreach rail_order 1 2 3 4 5 6
  alter @vvdd[pwl] = (lead_time + vdd_slots[$rail_order] * slot_time) * on_shape + ramp_length * ramp_shape + level_vdd * level_shape
  alter @vvmid[pwl] = (lead_time + vmid_slots[$rail_order] * slot_time) * on_shape + ramp_length * ramp_shape + level_vmid * level_shape
  alter @vvhi[pwl] = (lead_time + vhi_slots[$rail_order] * slot_time) * on_shape + ramp_length * ramp_shape + level_vhi * level_shape
  let stop_time = lead_time + 3 * slot_time + 1e-6
  * the holds between ramps are quiet: a 100 ns step gave the legs and settling of a 20 ns step to 3 %
  * over four samples each at slow and fast
  tran 1n $&stop_time 0 100n
  wrdata startup_{$rail_order}.txt all
  destroy $curplot
end
.endc
.end
