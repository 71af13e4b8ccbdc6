* basil leg: rise of OUT from VMID to VHI, driven by the drawn high-side leg alone
.param ramp=1e-6 lead=0.1e-6
.param reset_at=2.0e-6 set_at=2.5e-6 width=3e-9 edge=0.3e-9

* rails through the board's source resistance, FLOOR and WELL as the released clamp leaves them
vvdd vdd_src 0 pwl(0 0 {lead} 0 {lead+ramp} {vdd})
vvmid vmid_src 0 pwl(0 0 {lead} 0 {lead+ramp} {vmid})
vvhi vhi_src 0 pwl(0 0 {lead} 0 {lead+ramp} {vhi})
vfloor floor_src 0 pwl(0 0 {lead} 0 {lead+ramp} {vmid})
vwell well_src 0 pwl(0 0 {lead} 0 {lead+ramp} {vhi})
rvdd vdd_src vdd 1
rvmid vmid_src vmid 1
rvhi vhi_src vhi 1
rfloor floor_src floor 1
rwell well_src well 1

* one reset pulse, then one set pulse, each through the one-shot's own output stage
vreset reset_cmd 0 pwl(0 0 {reset_at} 0 {reset_at+edge} {vmid} {reset_at+width} {vmid} {reset_at+width+edge} 0)
vset set_cmd 0 pwl(0 0 {set_at} 0 {set_at+edge} {vmid} {set_at+width} {vmid} {set_at+width+edge} 0)
xresetdrv reset_cmd rst vmid 0 pulse_driver
xsetdrv set_cmd set vmid 0 pulse_driver

xdut set rst out vdd vmid vhi vhi 0 floor well hold_hi hold_lo rel basil_highside

* transducer returned to VMID
rload out vmid 20k
cload out vmid 15p

* next stages of the clamp outputs: bootstrap trickle gate, leg holds, translator release gates
xtrickle boot hold_hi vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cboot boot 0 100f
xholdmid 0 hold_lo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xholdpd 0 hold_lo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrelp gated rel vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreln gated rel 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* two inverters ending in the one-shot's 0.42/0.5 n, 0.84/0.5 p pulse driver
.subckt pulse_driver in out vmid vss
xpren mid in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprep mid in vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp out mid vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pulse_driver

.csparam set_at={set_at}
.csparam stop_time={set_at+200e-9}

.control
set num_threads=1
save out vmid vhi
tran 0.05n $&stop_time 0 0.5n

* thresholds from the rails as they stand just before the set pulse
meas tran vmid_before find v(vmid) at=$&set_at
meas tran vhi_before find v(vhi) at=$&set_at
meas tran out_before find v(out) at=$&set_at
let low_mark = vmid_before + 0.1 * (vhi_before - vmid_before)
let high_mark = vmid_before + 0.9 * (vhi_before - vmid_before)
meas tran rise_s trig v(out) val=$&low_mark td=$&set_at rise=1 targ v(out) val=$&high_mark td=$&set_at rise=1
let rise_ns = rise_s * 1e9
print out_before rise_ns
.endc
.end
