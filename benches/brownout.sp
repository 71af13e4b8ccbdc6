* basil brownout: one rail dropped or sagged and restored, in receive or in transmit
.include driver.sp
.include ../cells/basil.sp

* one case a run, picked by event (the table of cases in the figures' brownout module):
* 1 to 12 are each rail (vdd, vmid, vhi) dropped and sagged, in receive and in transmit;
* 13 to 16 the vmid drop and sag again with vmid at the low edge of its range;
* 17 and 18 the vmid drop in receive and the sag in transmit at the low edge, with a long hold at the bottom
.param first={min(event, 12) - 1}
.param rail_index={event > 12 ? 2 : floor(first/4) + 1}
.param depth_index={event > 16 ? event - 16 : event > 12 ? floor((event - 13)/2) + 1 : floor((first - 4*floor(first/4))/2) + 1}
.param transmit={event - 1 - 2*floor((event - 1)/2)}
.param low_edge={event > 12}
.param long_hold={event > 16}

* each rail's level at the bottom of the event: 1 untouched, 0.5 sagged, 0 dropped
.param level={(depth_index - 1)/2}
.param level_vdd={rail_index == 1 ? level : 1}
.param level_vmid={rail_index == 2 ? level : 1}
.param level_vhi={rail_index == 3 ? level : 1}

* 5 % below vhi/2, raised by 2 mV so that the pin stays inside the range under the board's drop
.param vmid_full={low_edge ? 0.95*vmid + 2m : vmid}

.param lead=0.1u ramp=1u fall=3u edge=1n
.param low={long_hold ? 20u : 2u}
.param rise={fall+ramp+low}
.param stop={rise+ramp+3u}

* the burst starts a period before the fall and ends at mid two periods into it; through a vdd loss
* the sequencer holds up, its last command, until vdd returns and it resets to mid
.param hold_up={transmit*(level_vdd<1)}
.param burst_start={fall-0.2u}
.param periods={hold_up ? 2 : 3}
.param burst_end={burst_start+periods*0.2u}

* the one-shots need a tight truncation-error bound, or the long steps of the ramps clip their pulses;
* under trapezoidal integration a returning vdd still flipped the translators inside one 2.8 ns step,
* which swallowed the reset trigger's window, so gear integration is used as in the power-up benches
.option trtol=1 method=gear

* rails from sources that sink as well as source, through the board's source resistance
vvdd vdd_src 0 pwl(0 0 {lead} 0 {lead+ramp} {vdd} {fall} {vdd} {fall+ramp} {vdd*level_vdd}
+ {rise} {vdd*level_vdd} {rise+ramp} {vdd})
vvmid vmid_src 0 pwl(0 0 {lead} 0 {lead+ramp} {vmid_full} {fall} {vmid_full} {fall+ramp} {vmid_full*level_vmid}
+ {rise} {vmid_full*level_vmid} {rise+ramp} {vmid_full})
vvhi vhi_src 0 pwl(0 0 {lead} 0 {lead+ramp} {vhi} {fall} {vhi} {fall+ramp} {vhi*level_vhi}
+ {rise} {vhi*level_vhi} {rise+ramp} {vhi})
rvdd vdd_src vdd 1
rvmid vmid_src vmid 1
rvhi vhi_src vhi 1

* sequencer: mid after reset, the return-to-mid burst of tx in transmit
vseqmid mid_in mid_burst pwl(0 0 100n 0 1.1u {vdd} {burst_start} {vdd} {burst_start+edge} {vdd*(1-transmit)}
+ {burst_end} {vdd*(1-transmit)} {burst_end+edge} {vdd*(1-hold_up)} {rise} {vdd*(1-hold_up)} {rise+edge} {vdd})
vburstmid mid_burst 0 pulse(0 {transmit*vdd} {burst_start+50n} {edge} {edge} 49n 100n {2*periods})
vsequp up_in up_held pulse(0 {transmit*vdd} {burst_start} {edge} {edge} 49n 200n {periods})
vheldup up_held 0 pwl(0 0 {burst_end} 0 {burst_end+edge} {hold_up*vdd} {rise} {hold_up*vdd} {rise+edge} 0)
vseqdown down_in 0 pulse(0 {transmit*vdd} {burst_start+100n} {edge} {edge} 49n 200n {periods})
xbufup up_in up vdd 0 seq_buffer
xbufmid mid_in mid vdd 0 seq_buffer
xbufdown down_in down vdd 0 seq_buffer

* pulser and transducer
xdut up mid down out vdd vmid vhi vhi_pullup 0 basil
* the pull-up pair's own vhi pin, tied to vhi on the board; its current is the pull-up's
vpullup vhi vhi_pullup 0
vload out load 0
rload load 0 20k
cload load 0 15p

.csparam stop_time={stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=binary
option numdgt=7

* device terminals for the stress survey; the full listing carries every model card, so only mos lines stay
listing expand > brownout_listing.txt
shell sh -c "grep -E '^ *[0-9]+ : m[.]' brownout_listing.txt > brownout_devices.txt; rm -f brownout_listing.txt"

* every node voltage for the survey, and the currents of the recovery figures
save nointernals i(vpullup)
+ @m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xlow.xcasc.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 1n $&stop_time 0 10n

let ivdd = -i(vvdd)
let ivmid = -i(vvmid)
let ivhi = -i(vvhi)
let iload = i(vload)
let ipu = i(vpullup)
let imid = -@m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
let ipd = @m.xdut.xlow.xcasc.msky130_fd_pr__nfet_g5v0d10v5[id]
let floor = v(xdut.floor)
wrdata brownout.txt out vdd vmid vhi floor ivdd ivmid ivhi iload ipu imid ipd up mid down
write brownout.raw
.endc
.end
