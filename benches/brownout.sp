* basil brownout: each rail dropped or sagged and restored, in receive and in transmit
.include driver.sp
.include ../cells/basil.sp

* each rail's level at the bottom of the event: 1 untouched, 0.5 sagged, 0 dropped
.param level_vdd=1 level_vmid=1 level_vhi=1 transmit=0
.param lead=0.1u ramp=1u fall=3u low=2u edge=1n
.param rise={fall+ramp+low}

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
vvmid vmid_src 0 pwl(0 0 {lead} 0 {lead+ramp} {vmid} {fall} {vmid} {fall+ramp} {vmid*level_vmid}
+ {rise} {vmid*level_vmid} {rise+ramp} {vmid})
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
set rails = ( vdd vmid vhi )
set depths = ( drop sag )
set modes = ( receive transmit )
foreach rail_index 1 2 3
  foreach depth_index 1 2
    foreach mode_index 1 2
      let position = $rail_index
      set rail = $rails[$&position]
      let level = ($depth_index - 1) / 2
      let transmit = $mode_index - 1
      alterparam level_vdd=1
      alterparam level_vmid=1
      alterparam level_vhi=1
      alterparam level_$rail=$&level
      alterparam transmit=$&transmit
      reset
      save out vdd vmid vhi up mid down xdut.floor vvdd#branch vvmid#branch vvhi#branch vload#branch
      + i(vpullup)
      + @m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
      + @m.xdut.xlow.xcasc.msky130_fd_pr__nfet_g5v0d10v5[id]
      tran 1n 10u 0 10n
      let ivdd = -i(vvdd)
      let ivmid = -i(vvmid)
      let ivhi = -i(vvhi)
      let iload = i(vload)
      let ipu = i(vpullup)
      let imid = -@m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
      let ipd = @m.xdut.xlow.xcasc.msky130_fd_pr__nfet_g5v0d10v5[id]
      let floor = v(xdut.floor)
      let position = $depth_index
      set depth = $depths[$&position]
      let position = $mode_index
      set mode = $modes[$&position]
      wrdata brownout_{$rail}_{$depth}_{$mode}.txt out vdd vmid vhi floor ivdd ivmid ivhi iload ipu imid ipd
      + up mid down
      destroy $curplot
    end
  end
end
.endc
.end
