* basil bipolar: 5 MHz bipolar burst after a 1 us power-up
.include fixture.sp

* the burst starts 0.9 us after the rails are valid, as in the model bench's run of the whole pulser,
* and only the window from just before it is written
.param start=2u
.param window_start={start-20n} stop_time={start+1.1u}

* sequencer: mid after reset, then four periods of up and down, 100 ns each, then mid; up and mid swap,
* and down and mid, at one clock edge, as the sequencer's flip-flops issue them
vseqmid mid_in 0 pwl(0 0 100n 0 1.1u {vdd} {start} {vdd} {start+1n} 0 {start+800n} 0 {start+801n} {vdd})
vsequp up_in 0 pulse(0 {vdd} {start} 1n 1n 99n 200n 4)
vseqdown down_in 0 pulse(0 {vdd} {start+100n} 1n 1n 99n 200n 4)
xbufup up_in up vdd 0 seq_buffer
xbufmid mid_in mid vdd 0 seq_buffer
xbufdown down_in down vdd 0 seq_buffer

.csparam window_start={window_start}
.csparam stop_time={stop_time}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save out vdd vmid vhi up mid down i(vpullup)
+ @m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xlow.xcasc.msky130_fd_pr__nfet_g5v0d10v5[id]
* at a 1 ns step the fall time read 3 % faster, so the step of the tx bench is kept
tran 0.05n $&stop_time $&window_start 0.5n
let ipu = i(vpullup)
let imid = -@m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
let ipd = @m.xdut.xlow.xcasc.msky130_fd_pr__nfet_g5v0d10v5[id]
wrdata bipolar.txt out vhi vmid vdd ipu imid ipd up mid down
.endc
.end
