* pull-up pair: PMOS from VHI and a cascode to OUT gated at FLOOR
.subckt basil_pullup gate out vhi bias well

* 5 mA at 4.5 V of drive, ss 70 C, VHI 9.0 V, with OUT at VMID
xmain x gate vhi well sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=3.2 as=4.8 pd=21.6 ps=32.4
* same width, so the stack splits the drain voltage evenly
xcasc out bias x well sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=4.8 as=3.2 pd=32.4 ps=21.6
.ends basil_pullup
