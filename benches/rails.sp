* rails ramped one after another in one of six orders, each held before the next
.param ramp=1e-6 hold=3e-6 lead=0.1e-6
.param slot={ramp+hold}

* sources that sink as well as source; as parsed, the three ramp together from lead, and a bench
* sets an order by rewriting their pwl with alter (below), which needs no new parse of the netlist;
* a bench with other ramps or holds sets ramp_length, hold_time and slot_time before it steps
vvdd vdd_src 0 pwl(0 0 {lead} 0 {lead+ramp} {vdd})
vvmid vmid_src 0 pwl(0 0 {lead} 0 {lead+ramp} {vmid})
vvhi vhi_src 0 pwl(0 0 {lead} 0 {lead+ramp} {vhi})
rvdd vdd_src vdd 1
rvmid vmid_src vmid 1
rvhi vhi_src vhi 1

.csparam lead_time={lead}
.csparam hold_time={hold}
.csparam slot_time={slot}
.csparam ramp_length={ramp}
.csparam level_vdd={vdd}
.csparam level_vmid={vmid}
.csparam level_vhi={vhi}

.control
* the slot in which each rail ramps in orders 1 to 6, and all together at index 0:
* 1 vdd vmid vhi, 2 vdd vhi vmid, 3 vmid vdd vhi, 4 vmid vhi vdd, 5 vhi vdd vmid, 6 vhi vmid vdd
compose vdd_slots values 0 0 0 1 2 1 2
compose vmid_slots values 0 1 2 0 0 2 1
compose vhi_slots values 0 2 1 2 1 0 0
* a rail's pwl (0 0 start 0 start+ramp level) is start * on_shape + ramp * ramp_shape + level * level_shape
compose on_shape values 0 0 1 0 1 0
compose ramp_shape values 0 0 0 0 1 0
compose level_shape values 0 0 0 0 0 1
.endc
