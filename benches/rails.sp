* rails ramped one after another in one of six orders, each held before the next, or all together in order 0
.param order=1 ramp=1e-6 hold=3e-6 lead=0.1e-6
.param pos_vdd={order<=2 ? 0 : order==3 ? 1 : order==4 ? 2 : order==5 ? 1 : 2}
.param pos_vmid={order==1 ? 1 : order==2 ? 2 : order<=4 ? 0 : order==5 ? 2 : 1}
.param pos_vhi={order==1 ? 2 : order==2 ? 1 : order==3 ? 2 : order==4 ? 1 : 0}
.param slot={ramp+hold}
.param ramps_done={lead+2*slot+ramp}

* sources that sink as well as source
vvdd vdd_src 0 pwl(0 0 {lead+pos_vdd*slot} 0 {lead+pos_vdd*slot+ramp} {vdd})
vvmid vmid_src 0 pwl(0 0 {lead+pos_vmid*slot} 0 {lead+pos_vmid*slot+ramp} {vmid})
vvhi vhi_src 0 pwl(0 0 {lead+pos_vhi*slot} 0 {lead+pos_vhi*slot+ramp} {vhi})
rvdd vdd_src vdd 1
rvmid vmid_src vmid 1
rvhi vhi_src vhi 1

.csparam lead_time={lead}
.csparam slot_time={slot}
.csparam ramps_done={ramps_done}
