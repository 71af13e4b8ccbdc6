* mid switch: back-to-back nmos pair on a bootstrapped floating gate
.subckt basil_midswitch g out s bst vmid vhi vss hold hold_hi floor

* mid pair
* twice xmb: s rises above vmid by the up-to-mid current, which xmb sets, times the on resistance of xma
xma vmid g s s sky130_fd_pr__nfet_g5v0d10v5 w=36 l=0.5 nf=4 ad=10.8 as=10.8 pd=37.2 ps=37.2
* 6.0 mA saturated at 4.5 V of drive, ss 70 C
xmb out g s s sky130_fd_pr__nfet_g5v0d10v5 w=18 l=0.5 nf=2 ad=5.4 as=5.4 pd=19.2 ps=19.2

* source tie to the lower of out and vmid
* 1.5 times xma, carries most of the early up-to-mid current while out is well above vmid
xtiemid vmid out s s sky130_fd_pr__nfet_g5v0d10v5 w=54 l=0.5 nf=6 ad=16.2 as=16.2 pd=55.2 ps=55.2
* shares the early down-to-mid current with xmb while its vmid drive lasts; at 36 um s ran 0.8 V above out and xmb saw 5.56 V gate to drain at fast
xtieout out vmid s s sky130_fd_pr__nfet_g5v0d10v5 w=54 l=0.5 nf=6 ad=16.2 as=16.2 pd=55.2 ps=55.2

* deep n-well of the floating p-well, to substrate
xdnw vss s sky130_fd_pr__model__parasitic__diode_ps2dn area=2400 perim=200

* bootstrap capacitor
* 4 pF: about 2 pC per refresh interval within 1.2 V of droop at ss, with margin for the low cap corner
xcboot bst s sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* estimated bottom plate to substrate, bottom plate on s so bst does not carry it
cbottom s vss 70f

* refresh enable, high only once s is near ground
* cut while the clamp holds the high side: with vmid absent nothing pulls refresh down, and it rose to 8 V over bst and s at ground
xensupply p0 hold_hi vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.6 ps=1.6
* two diode drops lower the turn-on point to bst below about vmid plus 1.7 V
xdrop1 p1 p1 p0 vhi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.6 ps=1.6
xdrop2 p2 p2 p1 vhi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.6 ps=1.6
* weak, loses to the pull-down stack below
xenup refresh bst p2 vhi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.6 ps=1.6
* cascode so the g and out devices never see more than 5 V; gated by bst, not vmid, so refresh stays
* at s while s follows a falling vmid, where a vmid gate left it a volt high and the switch dumped bst
xencasc refresh bst endrop s sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
* g high turns refresh off before s moves
xeng endrop g s s sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
* out high keeps refresh off in the up state
xenout endrop out s s sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2

* refresh switch from vmid
* recharges about 2 pC well inside one 50 ns down state
xrefresh vmid refresh bst s sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* trickle from vhi
* tens of uA at most; tops bst up to vhi within about 1 us after the burst
xtrickle trickle_top hold_hi vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.6 ps=1.6
* floor-gated cascode: while the clamp holds, the guard pulls the trickle node down with refresh, and xtrickle saw 6.9 V gate to drain
xtricklecasc trickle floor trickle_top vhi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.6 ps=1.6
* off while refresh is high, so the down state draws nothing from vhi
xtrickleen bst refresh trickle vhi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.6 ps=1.6
* drags the trickle node down with refresh, which falls to s at a mid turn-on from the down state; without it xtrickleen would see vhi from gate to source
xtguard trickle vmid refresh s sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.6 ps=1.6

* hold stack
* vmid-gated cascode lets g reach bst while s sits at ground
xholdcasc g vmid holdmid s sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.8 as=4.8 pd=17.2 ps=17.2
* keeps g well below threshold against a 4 um latch pmos pulling up; at 8 um g rose 0.44 V above s at ss 70 C
xhold holdmid hold s s sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.8 as=4.8 pd=17.2 ps=17.2
.ends basil_midswitch
