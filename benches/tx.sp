* basil tx: 5 MHz return-to-mid burst after a 1 us power-up
.include fixture.sp

* sequencer: mid after reset, then four periods of up, mid, down, mid
* the output has settled at mid and the bootstrap is charged about a microsecond after the ramps end
.param burst=2.5u
vseqmid mid_in 0 pwl(0 0 100n 0 1.1u {vdd}
+ {burst+0n} {vdd} {burst+1n} 0 {burst+50n} 0 {burst+51n} {vdd}
+ {burst+100n} {vdd} {burst+101n} 0 {burst+150n} 0 {burst+151n} {vdd}
+ {burst+200n} {vdd} {burst+201n} 0 {burst+250n} 0 {burst+251n} {vdd}
+ {burst+300n} {vdd} {burst+301n} 0 {burst+350n} 0 {burst+351n} {vdd}
+ {burst+400n} {vdd} {burst+401n} 0 {burst+450n} 0 {burst+451n} {vdd}
+ {burst+500n} {vdd} {burst+501n} 0 {burst+550n} 0 {burst+551n} {vdd}
+ {burst+600n} {vdd} {burst+601n} 0 {burst+650n} 0 {burst+651n} {vdd}
+ {burst+700n} {vdd} {burst+701n} 0 {burst+750n} 0 {burst+751n} {vdd})
vsequp up_in 0 pulse(0 {vdd} {burst} 1n 1n 49n 200n 4)
vseqdown down_in 0 pulse(0 {vdd} {burst+100n} 1n 1n 49n 200n 4)
xbufup up_in up vdd 0 seq_buffer
xbufmid mid_in mid vdd 0 seq_buffer
xbufdown down_in down vdd 0 seq_buffer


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
