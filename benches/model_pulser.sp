* basil model reference: the whole pulser over two periods of the return-to-mid pattern
.include fixture.sp

.param start=2.0u stop_time={start+405n}

* sequencer: mid after reset, then two periods of up, mid, down, mid
vseqmid mid_in 0 pwl(0 0 100n 0 1.1u {vdd}
+ {start} {vdd} {start+1n} 0 {start+50n} 0 {start+51n} {vdd}
+ {start+100n} {vdd} {start+101n} 0 {start+150n} 0 {start+151n} {vdd}
+ {start+200n} {vdd} {start+201n} 0 {start+250n} 0 {start+251n} {vdd}
+ {start+300n} {vdd} {start+301n} 0 {start+350n} 0 {start+351n} {vdd})
vsequp up_in 0 pulse(0 {vdd} {start} 1n 1n 49n 200n 2)
vseqdown down_in 0 pulse(0 {vdd} {start+100n} 1n 1n 49n 200n 2)
xbufup up_in up vdd 0 seq_buffer
xbufmid mid_in mid vdd 0 seq_buffer
xbufdown down_in down vdd 0 seq_buffer

.csparam stop_time={stop_time}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save out vdd vmid vhi up mid down vvdd#branch vvmid#branch vvhi#branch vload#branch i(vpullup)
+ @m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xlow.xcasc.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.05n $&stop_time 0 2n
let ivdd = -i(vvdd)
let ivmid = -i(vvmid)
let ivhi = -i(vvhi)
let iload = i(vload)
let ipu = i(vpullup)
let imid = -@m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
let ipd = @m.xdut.xlow.xcasc.msky130_fd_pr__nfet_g5v0d10v5[id]
wrdata model_pulser.txt out vhi vmid vdd ivhi ivmid ivdd ipu imid ipd iload up mid down
.endc
.end
