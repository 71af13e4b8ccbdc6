* basil runt: command runts from each steady level
.include fixture.sp

* each run holds one steady level and puts seven runts on down, then seven on mid, then seven on up
.param go=2u first=2.2u spacing=150n edge=0.1n
.param w1=0.5n w2=1n w3=2n w4=3n w5=4.5n w6=6n w7=9n
.param group={7*spacing}

* as parsed every train has unit amplitude and each command stands at the end of its source; the control
* section rewrites both with alter for each steady level, so the netlist is parsed once
.subckt runt_train plus minus start=0
vtrain plus minus pwl(0 0
+ {start} 0 {start+edge} 1 {start+w1} 1 {start+w1+edge} 0
+ {start+spacing} 0 {start+spacing+edge} 1 {start+spacing+w2} 1 {start+spacing+w2+edge} 0
+ {start+2*spacing} 0 {start+2*spacing+edge} 1 {start+2*spacing+w3} 1 {start+2*spacing+w3+edge} 0
+ {start+3*spacing} 0 {start+3*spacing+edge} 1 {start+3*spacing+w4} 1 {start+3*spacing+w4+edge} 0
+ {start+4*spacing} 0 {start+4*spacing+edge} 1 {start+4*spacing+w5} 1 {start+4*spacing+w5+edge} 0
+ {start+5*spacing} 0 {start+5*spacing+edge} 1 {start+5*spacing+w6} 1 {start+5*spacing+w6+edge} 0
+ {start+6*spacing} 0 {start+6*spacing+edge} 1 {start+6*spacing+w7} 1 {start+6*spacing+w7+edge} 0)
.ends runt_train

* sequencer: mid after reset, the steady level from go on, each command in series with its three trains
vseqdown down_in down_0 pwl(0 0 {go} 0 {go+edge} {vdd})
vseqmid mid_in mid_0 pwl(0 0 100n 0 1.1u {vdd} {go} {vdd} {go+edge} {vdd})
vsequp up_in up_0 pwl(0 0 {go} 0 {go+edge} {vdd})
xtraindown0 down_0 down_1 runt_train start={first}
xtraindown1 down_1 down_2 runt_train start={first+group}
xtraindown2 down_2 0 runt_train start={first+2*group}
xtrainmid0 mid_0 mid_1 runt_train start={first}
xtrainmid1 mid_1 mid_2 runt_train start={first+group}
xtrainmid2 mid_2 0 runt_train start={first+2*group}
xtrainup0 up_0 up_1 runt_train start={first}
xtrainup1 up_1 up_2 runt_train start={first+group}
xtrainup2 up_2 0 runt_train start={first+2*group}
xbufdown down_in down vdd 0 seq_buffer
xbufmid mid_in mid vdd 0 seq_buffer
xbufup up_in up vdd 0 seq_buffer

* a tight truncation-error bound keeps the one-shot pulses whole at 5 ns steps, as at 2 ns; at trtol=1 the fast
* corner stalled on a timestep too small where a reset met a set in the pull-up shifter, at 3 it keeps them within 0.1 ns
.option trtol=3

.csparam supply={vdd}
.csparam go_time={go}
* the record runs a little past the last window, whose end the figure reads
.csparam stop_time={first+3*group+10n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* pwl points: times at even places, levels at odd ones
let points = vector(length(@v.xtraindown0.vtrain[pwl]))
let times_only = 1 - (points - 2 * floor(points / 2))
let unit_train = @v.xtraindown0.vtrain[pwl] * (1 - times_only)
let points = vector(length(@vseqdown[pwl]))
let step_last = points eq length(points) - 1
let points = vector(length(@vseqmid[pwl]))
let mid_last = points eq length(points) - 1

save out vdd vmid vhi up mid down
+ xdut.set_up xdut.rst_up xdut.set_mid xdut.rst_mid xdut.set_down xdut.rst_down
+ i(vpullup)
+ @m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xlow.xcasc.msky130_fd_pr__nfet_g5v0d10v5[id]

set levels = ( down mid up )
foreach steady 0 1 2
  let steady_level = $steady
  alter @vseqdown[pwl] = @vseqdown[pwl] * (1 - step_last) + supply * (steady_level eq 0) * step_last
  alter @vseqmid[pwl] = @vseqmid[pwl] * (1 - mid_last) + supply * (steady_level eq 1) * mid_last
  alter @vsequp[pwl] = @vsequp[pwl] * (1 - step_last) + supply * (steady_level eq 2) * step_last

  * the steady command drops for every runt; another command rises only for the runts of its own group
  foreach command 0 1 2
    let position = $command + 1
    set name = $levels[$&position]
    foreach train 0 1 2
      let amplitude = supply * ((steady_level ne $command) * ($train eq $command) - (steady_level eq $command))
      alter @v.xtrain{$name}{$train}.vtrain[pwl] = @v.xtrain{$name}{$train}.vtrain[pwl] * times_only + amplitude * unit_train
    end
  end

  tran 0.1n $&stop_time $&go_time 5n
  let ipu = i(vpullup)
  let imid = -@m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
  let ipd = @m.xdut.xlow.xcasc.msky130_fd_pr__nfet_g5v0d10v5[id]
  let set_up = v(xdut.set_up)
  let rst_up = v(xdut.rst_up)
  let set_mid = v(xdut.set_mid)
  let rst_mid = v(xdut.rst_mid)
  let set_down = v(xdut.set_down)
  let rst_down = v(xdut.rst_down)
  let position = $steady + 1
  set steady_name = $levels[$&position]
  wrdata runt_{$steady_name}.txt out vdd vmid vhi ipu imid ipd up mid down
  + set_up rst_up set_mid rst_mid set_down rst_down
  destroy $curplot
end
.endc
.end
