* basil tx: 5 MHz return-to-mid burst after a 1 us power-up
.include fixture.sp

* sequencer: mid after reset, then four periods of up, mid, down, mid
vseqmid mid_in 0 pwl(0 0 100n 0 1.1u {vdd} 4u {vdd} 4.001u 0 4.05u 0 4.051u {vdd} 4.1u {vdd} 4.101u 0 4.15u 0 4.151u {vdd}
+ 4.2u {vdd} 4.201u 0 4.25u 0 4.251u {vdd} 4.3u {vdd} 4.301u 0 4.35u 0 4.351u {vdd}
+ 4.4u {vdd} 4.401u 0 4.45u 0 4.451u {vdd} 4.5u {vdd} 4.501u 0 4.55u 0 4.551u {vdd}
+ 4.6u {vdd} 4.601u 0 4.65u 0 4.651u {vdd} 4.7u {vdd} 4.701u 0 4.75u 0 4.751u {vdd})
vsequp up_in 0 pulse(0 {vdd} 4u 1n 1n 49n 200n 4)
vseqdown down_in 0 pulse(0 {vdd} 4.1u 1n 1n 49n 200n 4)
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
tran 0.05n 5.1u 0 0.5n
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
