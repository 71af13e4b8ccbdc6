* pulse-triggered level shifter: set and reset current pulses into a floating latch
.subckt basil_shifter set rst hold_b q qb top bottom nwell vmid shield vss lin=4 wq=0.42 wqb=0.42

* input pair
* 0.42/0.5 switches: a long gated channel would pump its channel charge into the node under the cascode
xsetin set_source set set_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrstin rst_source rst rst_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.42 by lin on vmid sets the pulse current, about 50 uA with lin=4, with no bias current
xsettail set_tail vmid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l={lin} ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsttail rst_tail vmid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l={lin} ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.84/0.5 keeps the cascode drop small at the pulse current
* gated from shield, not vmid: with vmid absent the idle mirror lifts their drains to top, which would put
* the whole of top across a grounded gate
xsetcasc set_drain shield set_source vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrstcasc rst_drain shield rst_source vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* set mirror, diode side
* 1/0.5 diode holds its gate drive near 2 V at the pulse current
xsetdiode set_gate set_gate top nwell sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode gated by bottom stops the diode node below bottom plus one threshold
xsetdiodec set_drain bottom set_gate nwell sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set mirror, latch side
* three times the diode: the input current is paid for the whole pulse, the mirrored one only until the node is at top
xsetout set_out set_gate top nwell sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsetoutc x bottom set_out nwell sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reset mirror
* same sizes as the set mirror
xrstdiode rst_gate rst_gate top nwell sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstdiodec rst_drain bottom rst_gate nwell sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstout rst_out rst_gate top nwell sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrstoutc xb bottom rst_out nwell sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* latch
* 0.42/3 on x and 0.42/4 on xb: the mirrors beat them by two to one with lin=4 and by three to two with lin=6, and the stronger pull on x favours reset at power-up
xlatchxn x xb bottom bottom sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatchxbn xb x bottom bottom sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak 0.42/1 on x against 0.42/0.5 on xb, for the same reason
xlatchxp x xb top nwell sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatchxbp xb x top nwell sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold
* 0.84/0.5 overpowers the latch nmos on xb by about four times
xhold xb hold_b top nwell sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output drivers, both taken from xb
* xb is the node the reset mirror drives, so the turn-off of either gate never waits on a latch nmos
* minimum first stage keeps the latch node light
xfirstn first xb bottom bottom sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfirstp first xb top nwell sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* wqb sets the drive for the gate on qb, pmos twice as wide
xqbn qb first bottom bottom sky130_fd_pr__nfet_g5v0d10v5 w={wqb} l=0.5 ad={0.29*wqb} as={0.29*wqb} pd={2*wqb+0.58} ps={2*wqb+0.58}
xqbp qb first top nwell sky130_fd_pr__pfet_g5v0d10v5 w={2*wqb} l=0.5 ad={0.58*wqb} as={0.58*wqb} pd={4*wqb+0.58} ps={4*wqb+0.58}
* minimum stage between first and the q driver
xsecondn second first bottom bottom sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsecondp second first top nwell sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* wq sets the drive for the gate on q
xqn q second bottom bottom sky130_fd_pr__nfet_g5v0d10v5 w={wq} l=0.5 ad={0.29*wq} as={0.29*wq} pd={2*wq+0.58} ps={2*wq+0.58}
xqp q second top nwell sky130_fd_pr__pfet_g5v0d10v5 w={2*wq} l=0.5 ad={0.58*wq} as={0.58*wq} pd={4*wq+0.58} ps={4*wq+0.58}
.ends basil_shifter
