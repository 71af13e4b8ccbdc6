* pull-down leg: set/reset latch, slow-on fast-off driver, cascoded nmos
.subckt basil_pulldown set rst hold out vmid vss

* latch, hold dominant
* q is low whenever rst or hold is high, whatever set does
xqp1 qa rst vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xqp2 qb2 hold qa vmid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xqp3 q qb qb2 vmid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* minimum nmos, no ratio to win in a static nor latch
xqn1 q rst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.6 ps=1.6
xqn2 q hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.6 ps=1.6
xqn3 q qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.6 ps=1.6
xbp1 ba set vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.45 as=0.45 pd=2.7 ps=2.7
xbp2 qb q ba vmid sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.45 as=0.45 pd=2.7 ps=2.7
xbn1 qb set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.6 ps=1.6
xbn2 qb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.6 ps=1.6

* current-starved on delay
* fast rise of slow when q falls keeps the off path short
xsp slow q vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
xsn slow q starve vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.6 ps=1.6
* long channel sets the fall of slow, about 4 ns at tt, with no bias current
xstarve starve vmid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.13 as=0.13 pd=1.6 ps=1.6
* node capacitance for the starved fall
xsload vss slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2

* gate driver, tapered
* starved pull-up: limits the crowbar while slow ramps down, and adds to the on delay
xd1starve d1top vss vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.13 as=0.13 pd=1.6 ps=1.6
xd1p d1 slow d1top vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.6 ps=1.6
xd1n d1 slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.6 ps=1.6
xd2p d2 d1 vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.45 as=0.45 pd=2.7 ps=2.7
xd2n d2 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.23 as=0.23 pd=1.9 ps=1.9
* drives about 60 fF of gate in about 1 ns
xd3p drive d2 vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xd3n drive d2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* output pair
* 16 um gives about 5.4 mA saturated at 4.5 V of drive, ss 70 C
xpd mid drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.8 as=4.8 pd=17.2 ps=17.2
* same width as xpd, shields it from out above vmid
xcasc out vmid mid vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.8 as=4.8 pd=17.2 ps=17.2
.ends basil_pulldown
