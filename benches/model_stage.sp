* basil model output stage: the three legs stepped by the command chain's own set and reset pulses
.param start=2.0u stop_time={start+405n}

* rails, 1 us ramps, through the board's source resistance
vvdd vdd_src 0 pwl(0 0 100n 0 1.1u {vdd})
vvmid vmid_src 0 pwl(0 0 100n 0 1.1u {vmid})
vvhi vhi_src 0 pwl(0 0 100n 0 1.1u {vhi})
rvdd vdd_src vdd 1
rvmid vmid_src vmid 1
rvhi vhi_src vhi 1

* the pulse drivers belong to the one-shots, so they run from a rail of their own
vvmidpulse vmid_pulse_src 0 pwl(0 0 100n 0 1.1u {vmid})
rvmidpulse vmid_pulse_src vmid_pulse 1

.option method=gear

* output stage as in the whole pulser
xhigh set_up rst_up out vdd vmid vhi vhi_pullup 0 floor well hold_hi hold_lo rel basil_highside
vpullup vhi vhi_pullup 0
xshiftmid set_mid rst_mid bst gate_mid gate_mid_b bst s bst vmid vmid 0 basil_shifter lin=6 wq=1 wqb=0.42
xmidsw gate_mid out s bst vmid vhi 0 hold_lo hold_hi floor basil_midswitch
xlow set_down rst_down hold_lo out vmid 0 basil_pulldown
cout out 0 60f
cgatemid gate_mid s 15f
chold hold_lo 0 20f
crel rel 0 15f

* release gates of the three translators
xrelp1 gated1 rel vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreln1 gated1 rel 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelp2 gated2 rel vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreln2 gated2 rel 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelp3 gated3 rel vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreln3 gated3 rel 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transducer
vload out load 0
rload load 0 20k
cload load 0 15p

* set and reset pulses of the command-chain run (sources vset_up ... vrst_down on set_up_cmd ... rst_down_cmd),
* written by the model bench into its run folder with times from 200 ns before the pattern
.include model_pulses.inc
xsetupdrv set_up_cmd set_up vmid_pulse 0 pulse_driver
xrstupdrv rst_up_cmd rst_up vmid_pulse 0 pulse_driver
xsetmiddrv set_mid_cmd set_mid vmid_pulse 0 pulse_driver
xrstmiddrv rst_mid_cmd rst_mid vmid_pulse 0 pulse_driver
xsetdowndrv set_down_cmd set_down vmid_pulse 0 pulse_driver
xrstdowndrv rst_down_cmd rst_down vmid_pulse 0 pulse_driver

* two inverters ending in the one-shot's 0.42/0.5 n, 0.84/0.5 p pulse driver
.subckt pulse_driver in out vmid vss
xpren mid in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprep mid in vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp out mid vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pulse_driver

.csparam stop_time={stop_time}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save out vdd vmid vhi set_up set_mid set_down vvdd#branch vvmid#branch vvhi#branch vload#branch i(vpullup)
+ @m.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xlow.xcasc.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.05n $&stop_time 0 2n
let ivdd = -i(vvdd)
let ivmid = -i(vvmid)
let ivhi = -i(vvhi)
let iload = i(vload)
let ipu = i(vpullup)
let imid = -@m.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
let ipd = @m.xlow.xcasc.msky130_fd_pr__nfet_g5v0d10v5[id]
wrdata model_stage.txt out vhi vmid vdd ivhi ivmid ivdd ipu imid ipd iload set_up set_mid set_down
.endc
.end
