* basil rx: receive hold at mid after one transmit period
.include fixture.sp

* sequencer: mid after reset, one period of up, mid, down, mid, then receive
vseqmid mid_in 0 pwl(0 0 100n 0 1.1u {vdd} 4u {vdd} 4.001u 0 4.05u 0 4.051u {vdd} 4.1u {vdd} 4.101u 0 4.15u 0 4.151u {vdd})
vsequp up_in 0 pwl(0 0 4u 0 4.001u {vdd} 4.05u {vdd} 4.051u 0)
vseqdown down_in 0 pwl(0 0 4.1u 0 4.101u {vdd} 4.15u {vdd} 4.151u 0)
xbufup up_in up vdd 0 seq_buffer
xbufmid mid_in mid vdd 0 seq_buffer
xbufdown down_in down vdd 0 seq_buffer

* nanoamperes beside the 240 uA load need tight tolerances
.option reltol=1e-6 abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save vvdd#branch vvmid#branch vvhi#branch vload#branch out
tran 0.1n 7u 5.9u 10n
let ivdd = -i(vvdd)
let ivmid = -i(vvmid)
let ivhi = -i(vvhi)
let iload = i(vload)
wrdata rx.txt ivhi ivmid ivdd iload
.endc
.end
