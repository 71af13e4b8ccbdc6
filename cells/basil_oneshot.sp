* current-starved one-shot: set pulse after a starved delay on a rising command, reset pulse on a falling one
.subckt basil_oneshot cmd other_a other_b set rst vmid vss

* rising edge taps of the other legs
* tap stages 0.42/1 n, 0.84/1 p: about 0.3 ns each with a centred threshold
* no stage longer: at l=2 the middle stages emptied their channels into the light tap nodes, 0.65 V above vmid
xothera1n other_a1 other_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xothera1p other_a1 other_a vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xothera2n other_a2 other_a1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xothera2p other_a2 other_a1 vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xothera3n other_a3 other_a2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xothera3p other_a3 other_a2 vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xotherb1n other_b1 other_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xotherb1p other_b1 other_b vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xotherb2n other_b2 other_b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xotherb2p other_b2 other_b1 vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xotherb3n other_b3 other_b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xotherb3p other_b3 other_b2 vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reset trigger, active low
* logic gates at minimum size, 0.42/0.5: they drive one latch input
* the own falling edge is taken after the delay, so a dropout too short to move brk neither resets nor sets this leg
xrtrigfn1 rtrig_b set_tap2 rtrig_f vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrtrigfn2 rtrig_f set_tap5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrtrigan1 rtrig_b other_a rtrig_a vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrtrigan2 rtrig_a other_a3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrtrigbn1 rtrig_b other_b rtrig_g vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrtrigbn2 rtrig_g other_b3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrtrigfp1 rtrig_p1 set_tap2 vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrtrigfp2 rtrig_p1 set_tap5 vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrtrigap1 rtrig_p2 other_a rtrig_p1 vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrtrigap2 rtrig_p2 other_a3 rtrig_p1 vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrtrigbp1 rtrig_b other_b rtrig_p2 vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrtrigbp2 rtrig_b other_b3 rtrig_p2 vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* break-before-make delay
* 0.42/16 on vmid starves the fall to about 13 uA and needs no bias current
xbreakn brk cmd brk_s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbreakstarve brk_s vmid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.42/1 restores the node in about a nanosecond; a faster edge kicks set_tap1 above vmid through the next gate
xbreakp brk cmd vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* every reset pulse restarts the delay, so a leg reset by a runt while its command stands is set again afterwards
xbreakrearm brk rgrant_b vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2.6 x 2.6 um, about 15 fF with the next gate: 3.4 ns at 13 uA
xbreakcap brk vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
* tap stage size, kept short: a long gate here couples its channel charge into set_tap1 and overstresses the next gate
xsettap1n set_tap1 brk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsettap1p set_tap1 brk vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* both edges of the delayed command
* same tap stages as the other legs
xsettap2n set_tap2 set_tap1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsettap2p set_tap2 set_tap1 vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsettap3n set_tap3 set_tap2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsettap3p set_tap3 set_tap2 vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsettap4n set_tap4 set_tap3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsettap4p set_tap4 set_tap3 vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsettap5n set_tap5 set_tap4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsettap5p set_tap5 set_tap4 vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum nand
xstrign1 strig_b set_tap1 strig_s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstrign2 strig_s set_tap4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstrigp1 strig_b set_tap1 vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstrigp2 strig_b set_tap4 vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set request latch
* minimum nand pair
xsreqn1 sreq strig_b sreq_s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsreqn2 sreq_s sreq_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsreqp1 sreq strig_b vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsreqp2 sreq sreq_b vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsreqbn1 sreq_b sreq sreq_bs vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsreqbn2 sreq_bs sdone_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsreqbp1 sreq_b sreq vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsreqbp2 sreq_b sdone_b vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset request latch
* minimum nand pair
xrreqn1 rreq rtrig_b rreq_s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrreqn2 rreq_s rreq_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrreqp1 rreq rtrig_b vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrreqp2 rreq rreq_b vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrreqbn1 rreq_b rreq rreq_bs vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrreqbn2 rreq_bs rdone_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrreqbp1 rreq_b rreq vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrreqbp2 rreq_b rdone_b vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* grant, one pulse at a time
* minimum nand pair; the first request holds the other off until its pulse ends
xsgrantn1 sgrant_b sreq sgrant_s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsgrantn2 sgrant_s rgrant_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsgrantp1 sgrant_b sreq vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsgrantp2 sgrant_b rgrant_b vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrgrantn1 rgrant_b rreq rgrant_s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrgrantn2 rgrant_s sgrant_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrgrantp1 rgrant_b rreq vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrgrantp2 rgrant_b sgrant_b vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pulse drivers
* 0.42/0.5 n, 0.84/0.5 p: sub-nanosecond edges into one 0.42/0.5 input switch, its timer and wire
xsetn set sgrant_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsetp set sgrant_b vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrstn rst rgrant_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrstp rst rgrant_b vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* set width timer
* the restore waits for the request latch to clear, and at l=4 it holds done for about 2 ns more,
* so a done pulse can never leave the request latch half cleared; a short switch keeps most of the
* long device's channel charge off the timer node when it turns off
* same starved stage as the break-before-make delay
xstimern stimer set stimer_s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstimerstarve stimer_s vmid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstimerp stimer sreq stimer_r vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstimerslow stimer_r sreq vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2.3 x 2.3 um, about 12 fF with the next gate: 3 ns of pulse at tt
xstimercap stimer vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
* tap stage size
xstimer2n stimer2 stimer vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstimer2p stimer2 stimer vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum inverter
xsdonen sdone_b stimer2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsdonep sdone_b stimer2 vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reset width timer
* restore gated by the request latch, as for the set timer
* same starved stage as the break-before-make delay
xrtimern rtimer rst rtimer_s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrtimerstarve rtimer_s vmid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrtimerp rtimer rreq rtimer_r vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrtimerslow rtimer_r rreq vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2.3 x 2.3 um, about 12 fF with the next gate: 3 ns of pulse at tt
xrtimercap rtimer vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
* tap stage size
xrtimer2n rtimer2 rtimer vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrtimer2p rtimer2 rtimer vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum inverter
xrdonen rdone_b rtimer2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdonep rdone_b rtimer2 vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends basil_oneshot
