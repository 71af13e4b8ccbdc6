* devices with known stress on nodes driven by sources, written as an expanded listing and a binary rawfile
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
msky130_fd_pr__nfet_g5v0d10v5 d g s b nhv_model l=1u w=1u
.model nhv_model nmos level=1
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b
msky130_fd_pr__pfet_g5v0d10v5 d g s b phv_model l=1u w=1u
.model phv_model pmos level=1
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b nshort_model l=1u w=1u
.model nshort_model nmos level=1
.ends

* gate-source 5.2 V at 3 ns
x1 d1 g1 0 0 sky130_fd_pr__nfet_g5v0d10v5
* gate-drain -5.4 V at 4 ns, drain-source -7.7 V at 7 ns
x2 d2 g2 s2 s2 sky130_fd_pr__pfet_g5v0d10v5
* a 1.8 V device with 10 V across it, which the survey must leave out
x3 d3 g3 0 0 sky130_fd_pr__nfet_01v8
* two lesser gate-source stresses, 5.0 V at 1 ns and 4.8 V at 2 ns
xa d1 ga 0 0 sky130_fd_pr__nfet_g5v0d10v5
xb d1 gb 0 0 sky130_fd_pr__nfet_g5v0d10v5

vg1 g1 0 pwl(0 0 1n 0 3n 5.2 5n 0)
vd1 d1 0 2.0
vga ga 0 pwl(0 0 1n 5.0 2n 0)
vgb gb 0 pwl(0 0 2n 4.8 3n 0)
vs2 s2 0 8.0
vg2 g2 0 pwl(0 9.0 2n 9.0 4n 3.6 5n 4.0 9n 4.0 10n 9.0)
vd2 d2 0 pwl(0 9.0 5n 9.0 7n 0.3 9n 9.0)
vd3 d3 0 10.0
vg3 g3 0 0

.control
set filetype=binary
listing expand > stress_listing.txt
shell sh -c "grep -E '^ *[0-9]+ : m[.]' stress_listing.txt > stress_devices.txt; rm -f stress_listing.txt"
save nointernals
tran 0.5n 12n
write stress.raw
.endc
.end
