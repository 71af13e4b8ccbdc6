* basil window: the clamp alone, each rail ramping last in turn, slow enough for the edges to be dc figures
.param ramp=1e-3 lead=1e-6 fast_ramp=2e-6 settle=20e-6
.param start_last={lead+fast_ramp+settle}

* the last rail rises fast to a part of its level and then at the slope of its 1 ms ramp, so the run
* skips the stretch of the ramp that no figure reads. Each part lies below the level at which an edge
* outside its row's limits would fire (a window edge of 0.1 or more, a vdd trip below 0.8 V), so a sample
* that fires early still fails its row.
.param slow_vmid=0.8 slow_vhi=0.8 slow_vdd=0.4

* rails that sink as well as source; as parsed vmid ramps last, and the control section sets each order
* with alter, so the netlist is parsed once
vvhi vhi_src 0 pwl(0 0 {lead} 0 {lead+fast_ramp} {vhi} {lead+fast_ramp+1n} {vhi})
vvmid vmid_src 0 pwl(0 0 {start_last} 0 {start_last+fast_ramp} {slow_vmid*vmid}
+ {start_last+fast_ramp+(1-slow_vmid)*ramp+1n} {vmid})
vvdd vdd_src 0 pwl(0 0 {lead} 0 {lead+fast_ramp} {vdd} {lead+fast_ramp+1n} {vdd})
rvhi vhi_src vhi 1
rvmid vmid_src vmid 1
rvdd vdd_src vdd 1

xdut vdd vmid vhi 0 floor well hold_hi_b hold_hi hold_lo rel basil_clamp

* next stages: shifter hold pmos, bootstrap trickle gate, leg holds, translator release gates
xholdpu latch hold_hi_b vhi well sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
clatch latch floor 20f
xtrickle boot hold_hi vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cboot boot 0 100f
xholdmid 0 hold_lo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xholdpd 0 hold_lo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrelp1 gated1 rel vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreln1 gated1 rel 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelp2 gated2 rel vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreln2 gated2 rel 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelp3 gated3 rel vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreln3 gated3 rel 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* n-wells of the pull-up pair and the shifter, estimate
cwell well 0 2p

.option reltol=1e-5 abstol=1e-13

.csparam start_last={start_last}
.csparam lead_time={lead}
.csparam fast_ramp_time={fast_ramp}
.csparam ramp_time={ramp}
.csparam slow_vmid={slow_vmid}
.csparam slow_vhi={slow_vhi}
.csparam slow_vdd={slow_vdd}
.csparam level_vhi={vhi}
.csparam level_vmid={vmid}
.csparam level_vdd={vdd}

.control
set num_threads=1

* a rail's pwl (0 0 start 0 start+fast part*level start+fast+(1-part)*ramp level), 1 ns longer to keep
* the times rising where part is 1
compose pwl_on values 0 0 1 0 1 0 1 0
compose pwl_fast values 0 0 0 0 1 0 1 0
compose pwl_slow values 0 0 0 0 0 0 1 0
compose pwl_part values 0 0 0 0 0 1 0 0
compose pwl_top values 0 0 0 0 0 0 0 1
define rail(start, part, level) start * pwl_on + fast_ramp_time * pwl_fast + ((1 - part) * ramp_time + 1n) * pwl_slow + level * (part * pwl_part + pwl_top)

* vmid last: lower edge, and the holding currents with vmid absent
let stop_time = start_last + fast_ramp_time + (1 - slow_vmid) * ramp_time + 10e-6
save hold_hi_b floor vhi vmid vdd vvhi#branch vvmid#branch vvdd#branch
tran 0.5u $&stop_time 0 1u
let window_start = start_last - 2e-6
meas tran stack_vmid_absent avg i(vvhi) from=$&window_start to=$&start_last
* released: hold_hi_b past the middle of the high side, with vhi above 2 V
let released = ((v(hold_hi_b) - v(floor)) gt 0.5 * (v(vhi) - v(floor))) * (v(vhi) gt 2)
let release_time = vecmin(time + stop_time * (1 - released))
meas tran vmid_release find v(vmid) at=$&release_time
meas tran vhi_release find v(vhi) at=$&release_time
let window_low = 0.5 - vmid_release / vhi_release
let settled_start = stop_time - 3e-6
meas tran released_vhi avg i(vvhi) from=$&settled_start to=$&stop_time
meas tran released_vmid avg i(vvmid) from=$&settled_start to=$&stop_time
meas tran released_vdd avg i(vvdd) from=$&settled_start to=$&stop_time
let released_na = -1e9 * (released_vhi + released_vmid + released_vdd)
let stack_absent_ua = -1e6 * stack_vmid_absent
set window_low = $&window_low
set released_na = $&released_na
set stack_absent_ua = $&stack_absent_ua
destroy all

* vhi last: upper edge
alter @vvhi[pwl] = rail(start_last, slow_vhi, level_vhi)
alter @vvmid[pwl] = rail(lead_time, 1, level_vmid)
let stop_time = start_last + fast_ramp_time + (1 - slow_vhi) * ramp_time + 10e-6
save hold_hi_b floor vhi vmid
tran 0.5u $&stop_time 0 1u
* released: hold_hi_b past the middle of the high side, with vhi above 2 V
let released = ((v(hold_hi_b) - v(floor)) gt 0.5 * (v(vhi) - v(floor))) * (v(vhi) gt 2)
let release_time = vecmin(time + stop_time * (1 - released))
meas tran vmid_release find v(vmid) at=$&release_time
meas tran vhi_release find v(vhi) at=$&release_time
let window_high = vmid_release / vhi_release - 0.5
set window_high = $&window_high
destroy all

* vdd last: vdd trip, and the holding currents with vhi and vmid up
alter @vvhi[pwl] = rail(lead_time, 1, level_vhi)
alter @vvdd[pwl] = rail(start_last, slow_vdd, level_vdd)
let stop_time = start_last + fast_ramp_time + (1 - slow_vdd) * ramp_time + 10e-6
save vdd xdut.vdd_ok vmid vvhi#branch vvmid#branch vvdd#branch
tran 0.5u $&stop_time 0 1u
let window_start = start_last - 2e-6
meas tran stack_holding avg i(vvhi) from=$&window_start to=$&start_last
meas tran detect_vmid avg i(vvmid) from=$&window_start to=$&start_last
meas tran detect_vdd avg i(vvdd) from=$&window_start to=$&start_last
let tripped = (v(xdut.vdd_ok) gt v(vmid) / 2) * (v(vmid) gt 3)
let trip_time = vecmin(time + stop_time * (1 - tripped))
meas tran vdd_at_trip find v(vdd) at=$&trip_time
let stack_ua = -1e6 * stack_holding
let detect_na = -1e9 * (detect_vmid + detect_vdd)

* larger of the two holding currents of the stacks and window: vmid absent, and vdd absent
let stack_absent_ua = $stack_absent_ua
let stack_ua = (stack_ua + stack_absent_ua + abs(stack_ua - stack_absent_ua)) / 2

echo "window_low = $window_low"
echo "window_high = $window_high"
echo "vdd_trip_v = $&vdd_at_trip"
echo "stack_ua = $&stack_ua"
echo "detect_na = $&detect_na"
echo "released_na = $released_na"
.endc
.end
