* basil tx: 5 MHz return-to-mid burst after a 1 us power-up
.include fixture.sp

* sequencer: mid after reset, then four periods of up, mid, down, mid
* the output has settled at mid and the bootstrap is charged about a microsecond after the ramps end
.param burst_start=2.5u
.include sequencer_burst.sp


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save out vdd vmid vhi up mid down xdut.bst xdut.s vvdd#branch vvmid#branch vvhi#branch vload#branch
+ i(vpullup)
+ @m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xlow.xcasc.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.05n 3.6u 0 0.5n
let ivdd = -i(vvdd)
let ivmid = -i(vvmid)
let ivhi = -i(vvhi)
let iload = i(vload)
let ipu = i(vpullup)
let imid = -@m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
let ipd = @m.xdut.xlow.xcasc.msky130_fd_pr__nfet_g5v0d10v5[id]
let bst = v(xdut.bst)
let s = v(xdut.s)
wrdata tx.txt out vhi vmid vdd ivhi ivmid ivdd ipu imid ipd iload up mid down bst s
.endc
.end
