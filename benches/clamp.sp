* basil clamp: holds through a rail order with vhi first and vdd last, then release
.param ramp=1e-6 lead=0.1e-6 hold=3e-6
.option trtol=1
.param start_vhi={lead}
.param start_vmid={lead+ramp+hold}
.param start_vdd={lead+2*(ramp+hold)}

* rails that sink as well as source
vvhi vhi_src 0 pwl(0 0 {start_vhi} 0 {start_vhi+ramp} {vhi})
vvmid vmid_src 0 pwl(0 0 {start_vmid} 0 {start_vmid+ramp} {vmid})
vvdd vdd_src 0 pwl(0 0 {start_vdd} 0 {start_vdd+ramp} {vdd})
rvhi vhi_src vhi 1
rvdd vdd_src vdd 1
rvmid vmid_src vmid 1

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

.csparam held_until={start_vdd+0.5*ramp}
.csparam settled_at={start_vdd+ramp+2e-6}
.csparam stop_time={start_vdd+ramp+3e-6}

.control
set num_threads=1
save hold_hi_b hold_lo rel floor vhi vmid
tran 1n $&stop_time 0 5n

* holds on while vdd is still below half its final value
let early = time lt held_until
let high_released = vecmax(((v(hold_hi_b) - v(floor)) gt 1) * early)
let low_released = vecmax((v(rel) gt 1) * early) + vecmax((v(hold_lo) lt v(vmid) - 1) * early * (v(vmid) gt 1.5))

* released two microseconds after the last rail
meas tran hold_hi_b_end find v(hold_hi_b) at=$&settled_at
meas tran rel_end find v(rel) at=$&settled_at
meas tran hold_lo_end find v(hold_lo) at=$&settled_at
let released = (hold_hi_b_end gt v(vhi)[length(time) - 1] - 0.5) * (rel_end gt v(vmid)[length(time) - 1] - 0.5) * (hold_lo_end lt 0.5)
let hold_ok = (high_released lt 0.5) * (low_released lt 0.5) * released
print hold_ok
.endc
.end
