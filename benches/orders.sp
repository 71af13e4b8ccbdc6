* basil under every rail order: rails ramp one after another, each held before the next
.include driver.sp
.include ../cells/basil.sp
.include ../cells/basil_highside.sp

.param order=1 ramp=1e-6 hold=3e-6 lead=0.1e-6

* the one-shots need a tight truncation-error bound, or the long steps of the ramps clip their pulses
.option trtol=1
.param pos_vdd={order<=2 ? 0 : order==3 ? 1 : order==4 ? 2 : order==5 ? 1 : 2}
.param pos_vmid={order==1 ? 1 : order==2 ? 2 : order<=4 ? 0 : order==5 ? 2 : 1}
.param pos_vhi={order==1 ? 2 : order==2 ? 1 : order==3 ? 2 : order==4 ? 1 : 0}
.param slot={ramp+hold}
.param ramps_done={lead+2*slot+ramp}

* rails from sources that sink as well as source
vvdd vdd_src 0 pwl(0 0 {lead+pos_vdd*slot} 0 {lead+pos_vdd*slot+ramp} {vdd})
vvmid vmid_src 0 pwl(0 0 {lead+pos_vmid*slot} 0 {lead+pos_vmid*slot+ramp} {vmid})
vvhi vhi_src 0 pwl(0 0 {lead+pos_vhi*slot} 0 {lead+pos_vhi*slot+ramp} {vhi})
rvdd vdd_src vdd 1
rvmid vmid_src vmid 1
rvhi vhi_src vhi 1

* sequencer in reset: mid asserted whenever vdd is up
xbufup 0 up vdd 0 seq_buffer
xbufmid vdd mid vdd 0 seq_buffer
xbufdown 0 down vdd 0 seq_buffer

* pulser and transducer
xdut up mid down out vdd vmid vhi 0 basil
vload out load 0
rload load 0 20k
cload load 0 15p

* only what the power-up figures read
* each leg is probed at its switch, next to its rail: the cascodes are always on, and carry the charge of
* their own inner node whenever out moves
.save out vdd_src vmid_src vhi_src i(vvdd) i(vvmid) i(vvhi) i(vload)
+ @m.xdut.xhigh.xpair.xmain.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xlow.xpd.msky130_fd_pr__nfet_g5v0d10v5[id]

.csparam lead_time={lead}
.csparam slot_time={slot}
.csparam ramps_done={ramps_done}
