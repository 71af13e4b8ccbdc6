* basil runt: command runts from each steady level
.include fixture.sp

* levels 0, 1, 2 are down, mid, up; each run holds one steady level and puts runts on one command
.param steady=1 runt=2
.param go=2.5u first=2.7u spacing=150n edge=0.1n
.param w1=0.5n w2=1n w3=2n w4=3n w5=4.5n w6=6n w7=9n

* runts on the steady command are dropouts of it; runts on another command take its place for their width
.subckt runt_train plus minus amplitude=0
vtrain plus minus pwl(0 0
+ {first} 0 {first+edge} {amplitude} {first+w1} {amplitude} {first+w1+edge} 0
+ {first+spacing} 0 {first+spacing+edge} {amplitude} {first+spacing+w2} {amplitude} {first+spacing+w2+edge} 0
+ {first+2*spacing} 0 {first+2*spacing+edge} {amplitude} {first+2*spacing+w3} {amplitude} {first+2*spacing+w3+edge} 0
+ {first+3*spacing} 0 {first+3*spacing+edge} {amplitude} {first+3*spacing+w4} {amplitude} {first+3*spacing+w4+edge} 0
+ {first+4*spacing} 0 {first+4*spacing+edge} {amplitude} {first+4*spacing+w5} {amplitude} {first+4*spacing+w5+edge} 0
+ {first+5*spacing} 0 {first+5*spacing+edge} {amplitude} {first+5*spacing+w6} {amplitude} {first+5*spacing+w6+edge} 0
+ {first+6*spacing} 0 {first+6*spacing+edge} {amplitude} {first+6*spacing+w7} {amplitude} {first+6*spacing+w7+edge} 0)
.ends runt_train

* sequencer: mid after reset, the steady level from go on, runts on top
vseqdown down_in down_train pwl(0 0 {go} 0 {go+edge} {vdd*(steady==0)})
vseqmid mid_in mid_train pwl(0 0 100n 0 1.1u {vdd} {go} {vdd} {go+edge} {vdd*(steady==1)})
vsequp up_in up_train pwl(0 0 {go} 0 {go+edge} {vdd*(steady==2)})
xtraindown down_train 0 runt_train amplitude={vdd*((runt==0)*(runt!=steady)-(steady==0))}
xtrainmid mid_train 0 runt_train amplitude={vdd*((runt==1)*(runt!=steady)-(steady==1))}
xtrainup up_train 0 runt_train amplitude={vdd*((runt==2)*(runt!=steady)-(steady==2))}
xbufdown down_in down vdd 0 seq_buffer
xbufmid mid_in mid vdd 0 seq_buffer
xbufup up_in up vdd 0 seq_buffer

* a tight truncation-error bound keeps the one-shot pulses whole at 2 ns steps; at trtol=1 the fast corner
* stalled on a timestep too small where a reset met a set in the pull-up shifter, at 3 it keeps them within 0.1 ns
.option trtol=3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
set levels = ( down mid up )
foreach steady_level 0 1 2
  foreach runt_level 0 1 2
    alterparam steady=$steady_level
    alterparam runt=$runt_level
    reset
    save out vdd vmid vhi up mid down
    + xdut.set_up xdut.rst_up xdut.set_mid xdut.rst_mid xdut.set_down xdut.rst_down
    + i(vpullup)
    + @m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
    + @m.xdut.xlow.xcasc.msky130_fd_pr__nfet_g5v0d10v5[id]
    tran 0.1n 3.75u 0 2n
    let ipu = i(vpullup)
    let imid = -@m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
    let ipd = @m.xdut.xlow.xcasc.msky130_fd_pr__nfet_g5v0d10v5[id]
    let set_up = v(xdut.set_up)
    let rst_up = v(xdut.rst_up)
    let set_mid = v(xdut.set_mid)
    let rst_mid = v(xdut.rst_mid)
    let set_down = v(xdut.set_down)
    let rst_down = v(xdut.rst_down)
    let position = $steady_level + 1
    set steady_name = $levels[$&position]
    let position = $runt_level + 1
    set runt_name = $levels[$&position]
    wrdata runt_{$steady_name}_{$runt_name}.txt out vdd vmid vhi ipu imid ipd up mid down
    + set_up rst_up set_mid rst_mid set_down rst_down
    destroy $curplot
  end
end
.endc
.end
