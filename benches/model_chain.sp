* basil model command chain: translators and one-shots behind the sequencer buffers
.include driver.sp

.param start=500n release=350n stop_time={start+405n}

* rails of the chain through the board's source resistance
vvdd vdd_src 0 pwl(0 0 100n 0 300n {vdd})
vvmid vmid_src 0 pwl(0 0 100n 0 300n {vmid})
rvdd vdd_src vdd 1
rvmid vmid_src vmid 1

* the next stages and the clamp's release driver run from rails of their own, so the chain's energy is its own
vvhinext vhi_next_src 0 pwl(0 0 100n 0 300n {vhi})
vvmidnext vmid_next_src 0 pwl(0 0 100n 0 300n {vmid})
rvhinext vhi_next_src vhi_next 1
rvmidnext vmid_next_src vmid_next 1

* sequencer: mid after reset, then two periods of up, mid, down, mid
vseqmid mid_in 0 pwl(0 0 100n 0 300n {vdd}
+ {start} {vdd} {start+1n} 0 {start+50n} 0 {start+51n} {vdd}
+ {start+100n} {vdd} {start+101n} 0 {start+150n} 0 {start+151n} {vdd}
+ {start+200n} {vdd} {start+201n} 0 {start+250n} 0 {start+251n} {vdd}
+ {start+300n} {vdd} {start+301n} 0 {start+350n} 0 {start+351n} {vdd})
vsequp up_in 0 pulse(0 {vdd} {start} 1n 1n 49n 200n 2)
vseqdown down_in 0 pulse(0 {vdd} {start+100n} 1n 1n 49n 200n 2)
xbufup up_in up vdd 0 seq_buffer
xbufmid mid_in mid vdd 0 seq_buffer
xbufdown down_in down vdd 0 seq_buffer

* release, through the clamp's own output inverter
vhold hold_lo 0 pwl(0 0 100n 0 300n {vmid} {release} {vmid} {release+1n} 0)
xrelp rel hold_lo vmid_next vmid_next sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreln rel hold_lo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
crel rel 0 15f

* translators and one-shots as in the whole pulser
xtup up mid down rel up_m vdd vmid 0 basil_translator
xtmid mid up down rel mid_m vdd vmid 0 basil_translator
xtdown down up mid rel down_m vdd vmid 0 basil_translator
xosup up_m mid_m down_m set_up rst_up vmid 0 basil_oneshot
xosmid mid_m up_m down_m set_mid rst_mid vmid 0 basil_oneshot
xosdown down_m up_m mid_m set_down rst_down vmid 0 basil_oneshot

* next stages: both shifters with their latches held on fixed rails, and the pull-down with its output grounded
xshiftup set_up rst_up vhi_next q_up qb_up vhi_next vmid_next vhi_next vmid_next vmid_next 0 basil_shifter lin=4 wq=0.42 wqb=1
xshiftmid set_mid rst_mid vhi_next q_mid qb_mid vhi_next vmid_next vhi_next vmid_next vmid_next 0 basil_shifter lin=6 wq=1 wqb=0.42
xlow set_down rst_down 0 0 vmid_next 0 basil_pulldown

.csparam stop_time={stop_time}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd vmid up mid down set_up rst_up set_mid rst_mid set_down rst_down vvdd#branch vvmid#branch
tran 0.05n $&stop_time 0 0.5n
let ivdd = -i(vvdd)
let ivmid = -i(vvmid)
wrdata model_chain.txt vdd vmid up mid down set_up rst_up set_mid rst_mid set_down rst_down ivdd ivmid
.endc
.end
