# devices are placed by the lower-left corner of their guard-ring box, so rings of
# neighbours merge; metal2 stubs leave the pins, metal3 runs across, metal4 runs up

units internal
snap internal
file mkdir build/layout

proc u {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# device helpers
proc place {name model w l nf x y args} {
    global dev
    if {[dict exists $args height]} {
        set core [expr {[string match p* $model] ? 0.97 : 0.88}]
        dict set args set_y_to_guard [expr {([dict get $args height] - $w - $core) / 2.0}]
        dict unset args height
    }
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf {*}$args
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] x0 y0 x1 y1
    set cx [expr {$x + ($x1 - $x0) * 0.0025}]
    set cy [expr {$y + ($y1 - $y0) * 0.0025}]
    set reach [expr {[string match p* $model] ? 0.32 : 0.275}]
    set dev($name) [dict create cx $cx cy $cy nf $nf p [expr {$l + 0.29}] \
        pad [expr {$l / 2.0 - 0.02}] gate [expr {$cy + $w / 2.0 + $reach}] \
        left $x right [expr {2 * $cx - $x}]]
}

# devices left to right from x with their guard rings apart by gap, rings stretched to height
proc row {x y gap devices {height {}}} {
    foreach {name model w l nf options} $devices {
        if {$height ne ""} { lappend options height $height }
        place $name $model $w $l $nf $x $y {*}$options
        set x [expr {[at $name right] + $gap}]
    }
}

# the same with every device centred on height cy, for nmos whose rings stand apart
proc centred {x cy gap devices} {
    foreach {name model w l nf options} $devices {
        set height [expr {$w + ([string match n* $model] ? 1.93 : 2.02)}]
        place $name $model $w $l $nf $x [expr {$cy - $height / 2.0}] {*}$options
        set x [expr {[at $name right] + $gap}]
    }
}

proc at {name key} { global dev; dict get $dev($name) $key }

# source or drain contact i, counted from the left
proc sd {name i} {
    list [expr {[at $name cx] + ($i - [at $name nf] / 2.0) * [at $name p]}] [at $name cy]
}

# upper poly contact of finger k
proc gp {name {k 0}} {
    list [expr {[at $name cx] + ($k - ([at $name nf] - 1) / 2.0) * [at $name p]}] [at $name gate]
}

# lower poly contact of finger k
proc gb {name {k 0}} {
    lassign [gp $name $k] x y
    list $x [expr {2 * [at $name cy] - $y}]
}

# left side of the guard ring
proc ring {name} { list [at $name left] [at $name cy] }

# the left contact tied to the guard ring on local interconnect, for a body on its source
proc strap {name} {
    lassign [sd $name 0] x y
    rect li [expr {[at $name left] - 0.085}] [expr {$y - 0.085}] $x [expr {$y + 0.085}]
}

# contacts of neighbouring devices joined on metal2
proc link {pin1 pin2} {
    lassign $pin1 x1 y
    lassign $pin2 x2
    via 1 $x1 $y
    via 1 $x2 $y
    rect m2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
}

# wiring helpers
proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [u [expr {$x - $half}]] [u [expr {$y - $half}]] \
        [u [expr {$x + $half}]] [u [expr {$y + $half}]]
    sky130::via${level}_draw
}

# a short stub is as wide as its vias, to leave no notch between them
proc stub {pin y} {
    lassign $pin x y0
    via 1 $x $y0
    set half [expr {abs($y - $y0) < 0.6 ? 0.14 : 0.07}]
    rect m2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y
    via 2 $x $y
}

# a metal3 run at height y through every pin, stretched to the extra x positions
proc run {y pins {extra {}}} {
    set xs $extra
    foreach pin $pins {
        stub $pin $y
        lappend xs [lindex $pin 0]
    }
    hline $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

proc hline {y x1 x2} { rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}] }

# a metal4 run at x landing on the metal3 runs at each height
proc drop {x ys} {
    foreach y $ys { via 3 $x $y }
    rect m4 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] \
        [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
}

# vias stacked on a pin up to the given level, with enough metal3 to stand alone
proc stack {pin {top 3}} {
    lassign $pin x y
    for {set level 1} {$level <= $top} {incr level} { via $level $x $y }
    if {$top == 3} { patch $x $y }
}

proc patch {x y} { rect m3 [expr {$x - 0.35}] [expr {$y - 0.18}] [expr {$x + 0.35}] [expr {$y + 0.18}] }

proc m1 {pin1 pin2} {
    lassign $pin1 x1 y1
    lassign $pin2 x2 y2
    rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
}

# gate pads of the listed devices joined on metal1
proc bar {first last} {
    lassign [gp $first] x1 y
    lassign [gp $last [expr {[at $last nf] - 1}]] x2
    rect m1 [expr {$x1 - [at $first pad]}] [expr {$y - 0.115}] \
        [expr {$x2 + [at $last pad]}] [expr {$y + 0.115}]
}

# contact i tied up to the gate pad on metal1
proc tie {name i} {
    lassign [sd $name $i] x y
    lassign [gp $name] xg yg
    m1 [list $x $y] [list $x $yg]
    rect m1 [expr {min($x, $xg) - 0.115}] [expr {$yg - 0.13}] [expr {max($x, $xg) + 0.13}] [expr {$yg + 0.13}]
}

# port label on a short piece of metal of this cell
proc pin {name layer x y} {
    if {$layer eq "m3"} {
        rect m3 $x [expr {$y - 0.17}] [expr {$x + 0.7}] [expr {$y + 0.17}]
        set x [expr {$x + 0.35}]
    } else {
        rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.7}]
        set y [expr {$y + 0.35}]
    }
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}


set pmos pfet_g5v0d10v5
set nmos nfet_g5v0d10v5

# pull-up shifter
load basil_highside_shifter -silent

# rows, bottom up: low side, isolated p-well on FLOOR, latch, cascodes, mirrors
set low 0.0
set floor_row 6.37
set latch 11.8
set casc 15.52
set mirror 18.54

# low side in the substrate, rings on VSS and stretched to one height
# nmos rings stand 0.6 um apart, so the tip implants of neighbours keep their spacing
row 1.0 $low 0.6 [list \
    settail $nmos 0.42 4 1 {set_y_to_guard 0.735 viagl 100} \
    setin $nmos 0.42 0.5 1 {set_y_to_guard 0.735} \
    setcasc $nmos 0.84 0.5 1 {} \
    rstcasc $nmos 0.84 0.5 1 {} \
    rstin $nmos 0.42 0.5 1 {set_y_to_guard 0.735} \
    rsttail $nmos 0.42 4 1 {set_y_to_guard 0.735}]

# latch nmos in one isolated p-well on FLOOR, its deep n-well on WELL
row 2.0 $floor_row 0.6 [list \
    latchxn $nmos 0.42 3 1 {set_y_to_guard 0.815 viagl 100} \
    latchxbn $nmos 0.42 4 1 {set_y_to_guard 0.815} \
    firstn $nmos 0.42 0.5 1 {set_y_to_guard 0.815} \
    secondn $nmos 0.42 0.5 1 {set_y_to_guard 0.815} \
    qbn $nmos 1 0.5 1 {} \
    qn $nmos 0.42 0.5 1 {set_y_to_guard 0.815}]
box values [u 0.4] [u 4.77] [u [expr {[at qn right] + 1.6}]] [u 10.9]
sky130::mvdeep_nwell_draw
box values [u 0.285] [u 9.5] [u 0.455] [u 10.5]
sky130::mcon_draw

# latch and drivers, rings on WELL and stretched to the mirror height
row 2.0 $latch 0 [list \
    latchxp $pmos 0.42 1 1 {set_y_to_guard 0.815} \
    latchxbp $pmos 0.42 0.5 1 {set_y_to_guard 0.815} \
    hold $pmos 0.84 0.5 1 {set_y_to_guard 0.605} \
    firstp $pmos 0.84 0.5 1 {set_y_to_guard 0.605} \
    secondp $pmos 0.84 0.5 1 {set_y_to_guard 0.605} \
    qbp $pmos 1 0.5 2 {} \
    qp $pmos 0.84 0.5 1 {set_y_to_guard 0.605}]

# mirrors over their cascodes, set then reset in one orientation, dummies at the ends
# the 3 um outputs are three 1 um fingers, matched to the 1 um diodes
foreach {part y ring} [list casc $casc {viagl 100} mirror $mirror {}] {
    set end [string index $part 0]
    row 2.0 $y 0 [list \
        ${end}dummyl $pmos 1 0.5 1 $ring \
        set${part}d $pmos 1 0.5 1 {} \
        set${part}o $pmos 1 0.5 3 {} \
        rst${part}d $pmos 1 0.5 1 {} \
        rst${part}o $pmos 1 0.5 3 {} \
        ${end}dummyr $pmos 1 0.5 1 {}]
}

# mirrors: diodes and gates on metal1, sources on TOP
foreach side {set rst} {
    tie ${side}mirrord 0
    bar ${side}mirrord ${side}mirroro
}
foreach name {mdummyl mdummyr} {
    tie $name 0
    tie $name 1
}
set top_mirror [expr {$mirror + 2.82}]
run $top_mirror [list [sd mdummyl 1] [sd setmirrord 1] [sd setmirroro 1] [sd setmirroro 3] \
    [sd rstmirrord 1] [sd rstmirroro 1] [sd rstmirroro 3] [sd mdummyr 1]] {19.0}

# mirror drains straight down to the cascode sources, the two output fingers joined
foreach side {set rst} {
    foreach {upper lower i} [list ${side}mirrord ${side}cascd 0 ${side}mirroro ${side}casco 0 \
            ${side}mirroro ${side}casco 2] {
        lassign [sd $upper $i] x y
        lassign [sd $lower $i] x y2
        via 1 $x $y
        rect m2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $y2
        via 1 $x $y2
    }
    set y [expr {$mirror + 0.2}]
    foreach i {0 2} { via 2 [lindex [sd ${side}mirroro $i] 0] $y }
    hline $y [lindex [sd ${side}mirroro 0] 0] [lindex [sd ${side}mirroro 2] 0]
}

# cascode gates and dummies on FLOOR
bar cdummyl cdummyr
foreach name {cdummyl cdummyr} {
    tie $name 0
    tie $name 1
}
stack [gp cdummyl] 2
hline [at cdummyl gate] 1.2 [lindex [gp cdummyl] 0]

# cascode drains: SET and RST drains down to the low side, X and XB to the latch
stack [sd setcascd 1]
stack [sd rstcascd 1]
run [expr {$casc + 0.86}] [list [sd setcasco 1] [sd setcasco 3]] {8.0}
run [expr {$casc + 0.86}] [list [sd rstcasco 1] [sd rstcasco 3]] {10.0}

# latch and drivers: sources on TOP, then X and FIRST, XB and SECOND, HOLD_B, QB and Q
run [expr {$latch + 2.82}] [list [sd latchxp 1] [sd latchxbp 1] [sd hold 1] [sd firstp 1] \
    [sd secondp 1] [sd qbp 1] [sd qp 1]] {19.0}
bar qbp qbp
run [expr {$latch + 0.2}] [list [sd latchxp 0] [gp latchxbp]] {8.0}
run [expr {$latch + 0.2}] [list [sd firstp 0] [gp secondp] [gp qbp]] {13.0}
run [expr {$latch + 0.86}] [list [gp latchxp] [sd latchxbp 0] [sd hold 0] [gp firstp]] {10.0}
run [expr {$latch + 0.86}] [list [sd secondp 0] [gp qp]] {16.0}
run [expr {$latch + 2.16}] [list [gp hold]] {0.0}
stack [sd qbp 0] 2
stack [sd qbp 2] 2
hline [at qbp cy] [lindex [sd qbp 0] 0] [lindex [sd qbp 2] 0]
stack [sd qp 0]

# latch nmos: sources and rings on FLOOR, then QB, Q, X and FIRST, XB and SECOND
run [expr {$floor_row + 0.15}] [list [ring latchxn] [sd latchxn 1] [sd latchxbn 1] \
    [sd firstn 1] [sd secondn 1] [sd qbn 1] [sd qn 1]] {1.2}
run [expr {$floor_row + 0.81}] [list [sd qbn 0]] {14.6}
stack [sd qn 0] 2
hline [at qn cy] 16.74 [lindex [sd qn 0] 0]
run [expr {$floor_row + 2.73}] [list [sd latchxn 0] [gp latchxbn]] {8.0}
run [expr {$floor_row + 2.73}] [list [sd firstn 0] [gp secondn] [gp qbn]] {13.0}
run [expr {$floor_row + 3.38}] [list [gp latchxn] [sd latchxbn 0] [gp firstn]] {10.0}
run [expr {$floor_row + 3.38}] [list [sd secondn 0] [gp qn]] {16.0}

# low side: chains on metal1, tails on VMID, cascodes on FLOOR, SET and RST from the lower poly contacts
m1 [sd settail 1] [sd setin 0]
m1 [sd setin 1] [sd setcasc 0]
m1 [sd rstcasc 1] [sd rstin 0]
m1 [sd rstin 1] [sd rsttail 0]
run [expr {$low + 2.57}] [list [gp settail]] {0.0}
run [expr {$low + 4.7}] [list [gp rsttail]] {0.5}
run [expr {$low + 2.57}] [list [gp setcasc] [gp rstcasc]]
run [expr {$low + 0.86}] [list [ring settail] [sd settail 0] [sd rsttail 1]] {0.0}
foreach {name y} [list setin [expr {$low + 0.2}] rstin [expr {$low - 0.45}]] {
    lassign [gp $name] x gate
    run $y [list [list $x [expr {2 * [at $name cy] - $gate}]]] {0.0}
}
run [expr {$low + 3.4}] [list [sd setcasc 1]] [lindex [sd setcascd 1] 0]
run [expr {$low + 4.05}] [list [sd rstcasc 0]] [lindex [sd rstcascd 1] 0]

# metal4 between the rows
stack [ring cdummyl]
stack {0.37 10.3} 2
hline 10.3 0.37 2.0
drop 1.2 [list [expr {$floor_row + 0.15}] [at cdummyl gate]]
drop 0.5 [list [expr {$low + 2.57}] [expr {$low + 4.7}]]
drop 12.39 [list [expr {$low + 2.57}] [expr {$floor_row + 0.15}]]
drop 2.0 [list 10.3 [at cdummyl cy]]
drop [lindex [sd setcascd 1] 0] [list [expr {$low + 3.4}] [at setcascd cy]]
drop [lindex [sd rstcascd 1] 0] [list [expr {$low + 4.05}] [at rstcascd cy]]
drop 8.0 [list [expr {$floor_row + 2.73}] [expr {$latch + 0.2}] [expr {$casc + 0.86}]]
drop 10.0 [list [expr {$floor_row + 3.38}] [expr {$latch + 0.86}] [expr {$casc + 0.86}]]
drop 13.0 [list [expr {$floor_row + 2.73}] [expr {$latch + 0.2}]]
drop 16.0 [list [expr {$floor_row + 3.38}] [expr {$latch + 0.86}]]
drop 14.6 [list [expr {$floor_row + 0.81}] [at qbp cy]]
drop 16.74 [list [at qn cy] [at qp cy]]
drop 19.0 [list [expr {$latch + 2.82}] $top_mirror]

pin set m3 0.0 [expr {$low + 0.2}]
pin rst m3 0.0 [expr {$low - 0.45}]
pin vmid m3 0.0 [expr {$low + 2.57}]
pin vss m3 0.0 [expr {$low + 0.86}]
pin hold_b m3 0.0 [expr {$latch + 2.16}]
pin top m4 19.0 17.0
pin bottom m4 1.2 12.0
pin nwell m4 2.0 14.0
pin qb m4 14.6 10.2
pin q m4 16.74 10.2

# pull-up pair
load basil_pullup -silent

# 40 um each as four 10 um fingers, the middle node on the inner contacts
row 30.4 9.7 0 [list \
    main $pmos 10 0.5 4 {viagl 100} \
    cascode $pmos 10 0.5 4 {}]

# contacts tapped every 0.65 um: VHI and OUT on even rows, the middle node on odd rows
set cy [at main cy]
set levels {}
for {set k -7} {$k <= 7} {incr k} {
    set y [expr {$cy + 0.65 * $k}]
    set contacts [expr {$k % 2 == 0 ? {0 2 4} : {1 3}}]
    foreach i $contacts {
        foreach name {main cascode} { stack [list [lindex [sd $name $i] 0] $y] 2 }
    }
    if {$k % 2 == 0} {
        hline $y 29.4 [lindex [sd main 4] 0]
        hline $y [lindex [sd cascode 0] 0] 40.4
        lappend levels $y
    } else {
        hline $y [lindex [sd main 1] 0] [lindex [sd cascode 3] 0]
    }
}
drop 29.4 [concat $levels [expr {$mirror + 2.82}]]
patch 29.4 [expr {$mirror + 2.82}]
drop 40.4 $levels

bar main main
bar cascode cascode
stub [gp main] 22.2
stub [gp cascode] 22.85
stub [list [at main left] 21.3] 23.5

pin gate m3 [lindex [gp main] 0] 22.2
pin bias m3 [lindex [gp cascode] 0] 22.85
pin well m3 [at main left] 23.5
pin vhi m4 29.4 20.0
pin out m4 40.4 17.3

# power-on clamp
load basil_clamp -silent

# rails at the right edge
set rail_hold_b -4.8
set rail_vhi -4.1
set rail_well -3.4
set rail_floor -2.7
set rail_vmid -2.0
set rail_vss -1.3

# low-side nmos in the substrate
set r1 0.765
centred -60.0 $r1 0.6 [list \
    vdd_sense $nmos 0.42 1 1 {} \
    vdd_keep_n $nmos 0.42 1 1 {} \
    vdd_inv_n $nmos 0.42 0.5 1 {} \
    rehold_vdd $nmos 1 0.5 1 {} \
    low_clear_vdd $nmos 0.42 0.5 1 {} \
    low_keep_n $nmos 0.42 4 1 {} \
    hold_lo_n $nmos 1 0.5 1 {} \
    rel_n $nmos 1 0.5 1 {} \
    down $nmos 1 0.5 1 {} \
    down_cascode $nmos 1 0.5 1 {} \
    rehold_cascode_n $nmos 2 0.5 1 {} \
    low_clear_vmid $nmos 0.42 0.5 1 {} \
    rehold_vmid $nmos 1 0.5 1 {} \
    vmid_inv_n $nmos 0.42 2 1 {} \
    vmid_keep_n $nmos 0.42 1 1 {} \
    vmid_chain_2 $nmos 0.42 0.5 1 {}]

# re-hold after a vhi loss, in the substrate below the low-side latch and the down path
# the guard's and the cascode's gates pass up through ring gaps of the row above, and the diode's drain
# lines up with a contact there
set r0 -2.8
centred -55.04 $r0 0.6 [list \
    vhi_guard $nmos 0.42 1 1 {} \
    vhi_sense $nmos 0.42 1 1 {} \
    vhi_diode $nmos 0.42 1 1 {}]
centred -44.755 $r0 0.6 [list \
    down_reset $nmos 0.42 4 1 {} \
    up_reset $nmos 0.42 4 1 {} \
    up_cascode $nmos 1 0.5 1 {}]

# low-side pmos on VMID, offset so that no two stubs between the rows meet
set r2 6.4
row -61.8 $r2 0 [list \
    vdd_keep_p $pmos 0.42 10 1 {} \
    vdd_inv_p $pmos 0.42 0.5 1 {}] 4.02
row -43.55 $r2 0 [list \
    low_keep_p $pmos 0.42 4 1 {} \
    hold_lo_p $pmos 2 0.5 1 {} \
    rel_p $pmos 2 0.5 1 {}] 4.02
row -29.8 $r2 0 [list \
    vmid_keep_p $pmos 0.42 10 1 {} \
    vmid_inv_p $pmos 2 0.5 1 {}] 4.02

# the chain's upper nmos has its body on its source, so it has a p-well and a deep n-well of its own
place vmid_chain_1 $nmos 0.42 0.5 1 -13.6 [expr {$r2 + 0.835}]
box values [u -15.2] [u [expr {$r2 - 0.765}]] [u -9.87] [u [expr {$r2 + 4.785}]]
sky130::mvdeep_nwell_draw

# window in the substrate, each matched pair between dummies
set r3 15.2
centred -81.0 $r3 0.6 [list \
    ok_cascode $nmos 1 1 1 {} \
    bad_cascode $nmos 1 1 1 {} \
    wdummy_1 $nmos 4 4 1 {} \
    upper_tap $nmos 4 4 1 {} \
    upper_vmid $nmos 4 4 1 {} \
    wdummy_2 $nmos 4 4 1 {} \
    wdummy_3 $nmos 2 4 1 {} \
    lower_vmid $nmos 2 4 1 {} \
    lower_tap $nmos 2 4 1 {} \
    wdummy_4 $nmos 2 4 1 {} \
    detect_vmid $nmos 0.42 2 1 {} \
    detect_vdd $nmos 0.42 2 1 {} \
    detect_ref $nmos 0.42 2 1 {} \
    tail $nmos 0.42 4 1 {}]

# taps, each on its own n-well, between dummies
set r4 19.5
row -82.7 $r4 1.85 [list \
    tdummy_l pfet_01v8_lvt 0.84 8 1 {} \
    tap_5 pfet_01v8_lvt 0.84 8 1 {} \
    tap_4 pfet_01v8_lvt 0.84 8 1 {} \
    tap_3 pfet_01v8_lvt 0.84 8 1 {} \
    tap_2 pfet_01v8_lvt 0.84 8 1 {} \
    tap_1 pfet_01v8_lvt 0.84 8 1 {} \
    tdummy_r pfet_01v8_lvt 0.84 8 1 {}]

# floor stacks the same way, then the release switch and the floor drive cascode
set r5 25.0
row -82.0 $r5 3.0 [list \
    sdummy_l $pmos 2 4 1 {} \
    stack_6 $pmos 2 4 1 {} \
    stack_5 $pmos 2 4 1 {} \
    stack_4 $pmos 2 4 1 {} \
    stack_3 $pmos 2 4 1 {} \
    stack_2 $pmos 2 4 1 {} \
    stack_1 $pmos 2 4 1 {} \
    sdummy_r $pmos 2 4 1 {} \
    sink_switch $pmos 2 0.5 1 {} \
    floor_drive_cascode $pmos 2 0.5 1 {}]

# high side on WELL around two isolated p-wells
set r6 32.85
set pwell [expr {$r6 + 1.8}]
row -81.0 $r6 0 [list \
    stack_switch $pmos 2 0.5 1 {} \
    bad_diode $pmos 2 8 1 {} \
    bad_mirror $pmos 2 8 1 {} \
    free_p $pmos 0.42 1 1 {} \
    rehold_cascode_p $pmos 2 0.5 1 {}] 4.02
centred -52.35 [expr {$pwell + 2.775}] 0.6 [list \
    hold_n $nmos 0.42 2 1 {} \
    free_n $nmos 0.42 1 1 {}]

# the floor driver's diode above them, its source over the gap between their rings
centred -49.88 [expr {$pwell + 6.565}] 0.6 [list \
    floor_drive_clamp $nmos 2 0.5 1 {}]
box values [u -53.95] [u $pwell] [u -43.89] [u [expr {$pwell + 10.13}]]
sky130::mvdeep_nwell_draw
row -42.99 $r6 0 [list \
    down_top $pmos 1 0.5 1 {} \
    well_high $pmos 4 0.5 1 {} \
    well_mid $pmos 4 0.5 1 {} \
    floor_drive_p $pmos 2 0.5 1 {}] 6.02

# up path over down_top and well_high, hold_hi_b's second pull-up over well_mid, n-wells merged below
set r7 39.57
row -42.99 $r7 0 [list \
    up_switch $pmos 1 0.5 1 {} \
    up_top $pmos 1 0.5 1 {} \
    free_boost $pmos 1 0.5 1 {}]

# floor switch in a deep n-well of its own
centred -31.97 [expr {$pwell + 5.065}] 0.6 [list \
    floor_a $nmos 5 0.5 4 {} \
    floor_b $nmos 5 0.5 4 {} \
    clear_high $nmos 0.42 1 1 {} \
    clear_cascode $nmos 0.42 4 1 {} \
    clear_hold $nmos 0.42 0.5 1 {}]
box values [u -33.57] [u $pwell] [u -8.57] [u [expr {$pwell + 10.13}]]
sky130::mvdeep_nwell_draw

# the pull-up's n-well filled across to that ring, because an edge facing the deep n-well needs 4.5 um
rect nwell [at free_boost right] [expr {$r7 - 0.475}] -33.57 [expr {$r7 + 3.495}]

# capacitors, the floor ones as 30 x 16.5 um units because the generator stops at 30 um
foreach {name x y w l array} {floor_cap_high 3.0 25.6 30 16.5 {ny 2} floor_cap_low -71.5 47.4 30 16.5 {nx 2} \
        hold_wake_a -84.5 47.4 7 7 {} hold_wake_b -83.5 56.1 7 7 {} vdd_wake_a -84.5 -9.6 7 7 {} \
        vdd_wake_b -74.3 -9.6 7 7 {} low_wake -64.1 -9.6 7 7 {} vmid_wake_b -28.0 -9.6 7 7 {} \
        vmid_wake_a -17.8 -9.6 7 7 {}} {
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l {*}$array
    select cell $name
    move to [u $x] [u $y]
}
select clear

# tracks, bottom up
foreach {name y} {
    t0_vhi -12.35  t0_vmid -11.7  t0_vss -11.05  t1_vhi -6.2  t1_down_mid -5.55  t1_up_mid -4.9  t1_vmid -4.9
    t1_up_top -4.9  t_vss -0.6  t_vdd 0.05  t_land 0.05  t_vmid 2.57  t_released 3.22
    t_rehold 3.87  t_sense 4.52  t_ok 5.17  t_floor 5.82  t_vmid_p 9.1
    t3_vdd_ok 10.4  t3_vmid 11.05  t3_vmid_ok 11.7  t3_vss 13.25  t3_steer 14.55  t3_ok 15.85  t3_bad 16.5
    t3_land 17.15  t3_gate 18.2  t3_stack_1 18.85
    t4_stack_4 22.6  t4_stack_2 23.25  t4_sink 23.9  t4_floor 24.15  t4_vhi 24.8
    t5_stack_6 29.55  t5_vss 30.2  t5_floor 30.85  t5_rel 31.5  t5_drive 32.15
    t6_rehold 33.15  t6_vhi 33.8  t6_down 34.45  t6_well 35.1  t6_hold 37.35  t6_hold_b 38.0  t6_floor 38.65
    t6_vmid 39.3  t6_boost 39.3  t6_mid 41.0  t6_up 42.6  t6_gate 43.25  t6_hold_lo 43.9
    t7_vss 44.55  t7_floor 45.2  t7_vhi 45.85
} { set $name $y }

# low-side sources and chains
set vss_pins {}
foreach {name i} {vdd_sense 0 vdd_keep_n 1 vdd_inv_n 0 rehold_vdd 1 low_clear_vdd 0 low_keep_n 1 \
        hold_lo_n 0 rel_n 1 low_clear_vmid 1 rehold_vmid 0 vmid_inv_n 1 vmid_keep_n 0 vmid_chain_2 1 \
        down_reset 0 up_reset 0} {
    lappend vss_pins [sd $name $i]
}
strap vdd_sense
run $t_vss $vss_pins $rail_vss
set vmid_pins {}
foreach name {vdd_keep_p vdd_inv_p low_keep_p hold_lo_p rel_p vmid_keep_p vmid_inv_p} {
    strap $name
    lappend vmid_pins [sd $name 0]
}
run $t_vmid_p $vmid_pins $rail_vmid
m1 [sd vdd_sense 1] [sd vdd_keep_n 0]
m1 [sd low_clear_vdd 1] [sd low_keep_n 0]
m1 [sd down 1] [sd down_cascode 0]

# vdd detector
run $t_vdd [list [gb vdd_sense]] -61.0
run $t_sense [list [sd vdd_keep_n 0] [gp vdd_inv_n] [gp rehold_vdd] [gp low_clear_vdd] \
    [sd vdd_keep_p 1] [gb vdd_inv_p]] -78.9
run $t_ok [list [gp vdd_keep_n] [sd vdd_inv_n 1] [gb vdd_keep_p] [sd vdd_inv_p 1]] -69.9

# vmid detector and its chain
tie vmid_chain_2 0
tie vmid_chain_1 1
strap vmid_chain_1
run $t_sense [list [gp low_clear_vmid] [gp rehold_vmid] [gp vmid_inv_n] [sd vmid_keep_n 1] \
    [sd vmid_keep_p 1] [gb vmid_inv_p] [gb vmid_chain_1]]
run $t_ok [list [sd vmid_inv_n 0] [gp vmid_keep_n] [gb vmid_keep_p] [sd vmid_inv_p 1]]
run $t_rehold [list [sd vmid_chain_2 0] [sd vmid_chain_1 0]]

# low-side latch, outputs, re-hold and down paths
run $t_released [list [sd low_clear_vdd 1] [gp hold_lo_n] [sd down 0] [sd low_clear_vmid 0] \
    [sd low_keep_p 1] [gb hold_lo_p] [sd vhi_diode 1]] -60.4
run $t_rehold [list [sd rehold_vdd 0] [sd rehold_cascode_n 0] [sd rehold_vmid 1]]
run $t_sense [list [gp low_keep_n] [sd hold_lo_n 1] [gp rel_n] [gb low_keep_p] [sd hold_lo_p 1] \
    [gb rel_p]] -45.0
run $t_ok [list [sd rel_n 0] [sd rel_p 1]]
run $t_vmid [list [gp down]] [list $rail_vmid [lindex [gb vhi_sense] 0]]
run $t_floor [list [gp vhi_guard] [gp down_cascode] [gp rehold_cascode_n] [gp up_cascode]] $rail_floor
foreach name {down_cascode rehold_cascode_n} {
    lassign [sd $name 1] x
    stub [sd $name 1] $t_land
    via 3 $x $t_land
    patch $x $t_land
}

# vhi loss re-hold: vmid up to its track, vhi down to a track of its own along the bottom edge
m1 [sd vhi_guard 1] [sd vhi_sense 0]
m1 [sd vhi_sense 1] [sd vhi_diode 0]
tie vhi_diode 1
foreach {pin y1 y2} [list [gb vhi_sense] $t1_vmid $t_vmid [sd vhi_guard 0] $t1_vhi $t0_vhi] {
    lassign $pin x
    stub $pin $y1
    patch $x $y1
    drop $x [list $y1 $y2]
}
hline $t0_vhi [lindex [sd vhi_guard 0] 0] $rail_vhi

# up and down paths reset each other, cross-coupled below the row
strap down_reset
strap up_reset
m1 [sd up_reset 1] [sd up_cascode 0]
run $t1_up_mid [list [gb down_reset] [sd up_reset 1]]
run $t1_down_mid [list [sd down_reset 1] [gb up_reset] [sd down 1]]

# window
m1 [sd detect_vmid 1] [sd detect_vdd 0]
m1 [sd detect_vdd 1] [sd detect_ref 0]
run $t3_bad [list [sd bad_cascode 0] [sd upper_vmid 1] [sd lower_tap 1] [sd detect_ref 1]]
run $t3_ok [list [sd ok_cascode 0] [sd upper_tap 1]]
run $t3_ok [list [sd lower_vmid 0] [sd lower_tap 0] [sd detect_vmid 0]]
run $t3_steer [list [sd upper_tap 0] [sd upper_vmid 0] [sd lower_vmid 1]]
run $t3_steer [list [sd detect_ref 0] [sd tail 0]]
set vss_pins [list [sd tail 1]]
foreach name {wdummy_1 wdummy_2 wdummy_3 wdummy_4} {
    tie $name 0
    tie $name 1
    lappend vss_pins [sd $name 0]
}
run $t3_vss $vss_pins $rail_vss
run $t3_vmid [list [gb upper_vmid] [gb lower_vmid]] $rail_vmid
run $t3_vmid_ok [list [gb detect_vmid]] -22.2
run $t3_vdd_ok [list [gb detect_vdd]] -49.5
foreach name {ok_cascode bad_cascode} {
    lassign [sd $name 1] x
    stub [sd $name 1] $t3_land
    via 3 $x $t3_land
    patch $x $t3_land
}

# taps and stacks chained on metal2
set taps {tdummy_l tap_5 tap_4 tap_3 tap_2 tap_1 tdummy_r}
set units {sdummy_l stack_6 stack_5 stack_4 stack_3 stack_2 stack_1 sdummy_r}
foreach name [concat $taps $units sink_switch floor_drive_cascode] { strap $name }
foreach name [concat $taps $units] { tie $name 1 }
foreach name {tdummy_l tdummy_r sdummy_l sdummy_r} { tie $name 0 }
foreach upper [lrange $taps 0 end-1] lower [lrange $taps 1 end] {
    link [sd $upper 1] [sd $lower 0]
}
foreach {upper lower} {sdummy_l stack_6 stack_6 stack_5 stack_5 stack_4 stack_4 stack_3 \
        stack_2 stack_1 stack_1 sdummy_r} {
    link [sd $upper 1] [sd $lower 0]
}
run $t3_gate [list [gp ok_cascode] [gp bad_cascode] [gb tdummy_l]]
run $t3_gate [list [gp upper_tap] [gb tap_4]]
run $t3_gate [list [gp lower_tap] [gb tap_3]]
run $t3_gate [list [gp detect_ref] [gb tdummy_r]]
run $t3_stack_1 [list [gb stack_2] [gp tail]]
run $t4_stack_4 [list [gp tdummy_l] [gb stack_5]]
run $t4_stack_2 [list [gb stack_3] [sd sink_switch 0] [gp tdummy_r]]
run $t4_sink [list [sd stack_2 0] [sd sink_switch 1]]
run $t5_vss [list [gp sdummy_r]] $rail_vss
run $t5_floor [list [gp stack_4] [gp floor_drive_cascode]] $rail_floor
run $t5_rel [list [gp sink_switch]] -34.5
run $t5_drive [list [sd floor_drive_p 1] [sd floor_drive_cascode 0] [sd floor_drive_clamp 1]]

# high-side latch, mirror and the stack's top switch
m1 [sd free_p 1] [sd rehold_cascode_p 0]
tie bad_diode 1
bar bad_diode bad_mirror
stack [list -75.81 [lindex [gp bad_diode] 1]]
strap hold_n
strap free_n
strap floor_drive_clamp
tie floor_drive_clamp 0
run $t5_stack_6 [list [sd stack_switch 1] [sd stack_6 0]]
run $t6_rehold [list [sd rehold_cascode_p 1]] -26.74
run $t6_vhi [list [sd stack_switch 0] [sd bad_diode 0] [sd bad_mirror 0] [sd free_p 0] \
    [sd well_high 0] [sd floor_drive_p 0] [gb well_mid]] $rail_vhi
run $t6_down [list [sd down_top 1]] -29.47
run $t6_hold [list [sd bad_mirror 1] [gp free_p] [sd hold_n 1] [gp free_n] [gp floor_drive_p]] -79.04
run $t6_hold_b [list [gp stack_switch] [sd free_p 1] [gp hold_n] [sd free_n 1] [sd down_top 0]] \
    [list -84.7 $rail_hold_b]

# well selector
m1 [sd well_high 1] [sd well_mid 0]
strap well_mid
run $t6_well [list [sd well_high 1]] $rail_well

# up path, hold_hi_b on metal4 to the upper gate pad because floor stubs take the column below
m1 [sd up_switch 1] [sd up_top 0]
stub [sd up_switch 0] $t7_vhi
stack [gp up_switch]
drop [lindex [gp up_switch] 0] [list $t6_hold_b $t6_boost [at up_switch gate]]

# second pull-up of hold_hi_b: vhi above, hold_hi on metal4 to the gate, drain to the up path's hold_hi_b drop
stub [sd free_boost 0] $t7_vhi
stack [gp free_boost]
drop [lindex [gp free_boost] 0] [list $t6_hold [at free_boost gate]]
run $t6_boost [list [sd free_boost 1]] [lindex [gp up_switch] 0]

# up_top down to the cascode
lassign [gp up_cascode] x
run $t6_up [list [sd up_top 1]] $x
run $t1_up_top [list [sd up_cascode 1]] $x
patch $x $t1_up_top
drop $x [list $t1_up_top $t6_up]

# floor switch and its gate
strap floor_a
m1 [sd floor_a 4] [sd floor_b 0]
m1 [sd floor_b 4] [sd clear_high 0]
m1 [sd clear_high 1] [sd clear_cascode 0]
m1 [sd clear_cascode 1] [sd clear_hold 0]
bar floor_a floor_b
run $t6_floor [list [gp rehold_cascode_p] [sd hold_n 0] [sd free_n 0] [sd floor_drive_clamp 0] \
    [gp down_top] [gp well_high] [gb up_top] [sd well_mid 1] [sd floor_a 1] [sd floor_a 3] [gb clear_high] \
    [gb clear_cascode]] $rail_floor
run $t6_vmid [list [sd floor_b 1] [sd floor_b 3]] $rail_vmid
run $t6_mid [list [sd floor_a 0] [sd floor_a 2] [sd floor_a 4] [sd floor_b 2] [sd floor_b 4] \
    [sd clear_hold 1]]
run $t6_gate [list [gp floor_a] [sd clear_high 1] [sd floor_drive_cascode 1]]
run $t6_hold_lo [list [gp clear_hold]] -45.0

# metal4 between the rows
drop -79.04 [list $t3_land $t6_hold]
drop -75.81 [list $t3_land [lindex [gp bad_diode] 1]]
drop -49.5 [list $t_ok $t3_vdd_ok]
drop -45.0 [list $t_sense $t6_hold_lo]
drop -34.5 [list $t_ok $t5_rel]
drop -29.47 [list $t_land $t6_down]
drop -26.74 [list $t_land $t6_rehold]
drop -22.2 [list $t_ok $t3_vmid_ok]

# capacitor plates, the top ones on metal4 alone because a via3 there would land on the bottom plate
foreach {x y top} [list -78.9 $t_sense -5.0 -69.9 $t_ok -5.0 -60.4 $t_released -5.0 -22.2 $t_ok -5.0 \
        -17.0 $t_sense -5.0 -79.04 $t6_hold 48.0] {
    via 3 $x $y
    rect m4 [expr {$x - 0.15}] [expr {min($y, $top)}] [expr {$x + 0.15}] [expr {max($y, $top)}]
}
foreach {x y} [list -84.5 $t0_vmid -74.3 $t0_vss -64.1 $t0_vss -28.0 $t0_vss -17.8 $t0_vmid] {
    set x [expr {$x + 8.6}]
    rect m4 [expr {$x - 0.24}] $y [expr {$x + 0.24}] -9.3
    via 3 $x $y
    lappend plates($y) $x
}
foreach {y rail} [list $t0_vss $rail_vss $t0_vmid $rail_vmid] {
    hline $y [tcl::mathfunc::min {*}$plates($y)] $rail
}
foreach {x y top rail} [list -70.0 $t7_floor 48.0 $rail_floor -39.9 $t7_vss 47.6 $rail_vss \
        -37.5 $t7_floor 48.0 $rail_floor -6.84 $t7_vss 47.6 $rail_vss -75.9 $t7_vhi 47.6 $rail_vhi \
        -74.9 $t7_floor 56.3 $rail_floor 4.5 $t4_vhi 26.8 $rail_vhi 34.6 $t4_floor 25.8 $rail_floor] {
    rect m4 [expr {$x - 0.24}] $y [expr {$x + 0.24}] $top
    via 3 $x $y
    hline $y $x $rail
}

# the upper wake-up capacitor's top plate passes the lower one on the left
rect m4 -84.85 57.0 -82.9 57.6
rect m4 -84.85 $t6_hold_b -84.55 57.6
via 3 -84.7 $t6_hold_b

# rails and their joins to the leg
foreach {x ys} [list $rail_hold_b [list 13.96 $t6_hold_b] \
        $rail_vhi [list $t0_vhi 21.36 $t4_vhi $t6_vhi $t7_vhi] \
        $rail_well [list 23.5 $t6_well] \
        $rail_floor [list $t_floor 22.85 $t4_floor $t5_floor $t6_floor $t7_floor] \
        $rail_vmid [list $t0_vmid $t_vmid $t_vmid_p $t3_vmid $t6_vmid] \
        $rail_vss [list $t0_vss $t_vss 0.86 $t3_vss $t5_vss $t7_vss]] {
    drop $x $ys
}
foreach {x y} [list $rail_vss 0.86 $rail_hold_b 13.96 $rail_vhi 21.36 $rail_floor 22.85 $rail_well 23.5] {
    hline $y [expr {$x - 0.4}] [expr {$x + 0.4}]
}

pin vdd m3 -61.7 $t_vdd
pin vmid m4 $rail_vmid 20.0
pin vss m4 $rail_vss 20.0
pin vhi m4 $rail_vhi 22.0
pin floor m4 $rail_floor 20.0
pin well m4 $rail_well 30.0
pin hold_hi_b m4 $rail_hold_b 20.0
pin hold_hi m4 -79.04 25.0
pin hold_lo m4 -45.0 25.0
pin rel m4 -34.5 25.0

# the leg
load basil_highside -silent
box values 0 0 0 0
getcell basil_highside_shifter child 0 0 parent 0 0
getcell basil_pullup child 0 0 parent 0 0
getcell basil_clamp child 0 0 parent 0 0

# shifter output to the pull-up gate, FLOOR to the cascode gate, WELL to the pair
# the pair's sources stay off VHI, because the pulser joins them through their own run from the pad
drop 14.6 [list [at qbp cy] 22.2]
hline 22.2 14.6 [lindex [gp main] 0]
drop 1.2 [list [at cdummyl gate] 22.85]
hline 22.85 $rail_floor [lindex [gp cascode] 0]
drop 2.0 [list [at cdummyl cy] 23.5]
hline 23.5 $rail_well [at main left]

# clamp rails to the shifter
hline $top_mirror $rail_vhi [lindex [sd mdummyl 1] 0]
hline [expr {$latch + 2.16}] $rail_hold_b 0.35
hline [expr {$low + 2.57}] $rail_vmid 0.35
hline [expr {$low + 0.86}] $rail_vss 0.35

pin set m3 0.0 [expr {$low + 0.2}]
pin rst m3 0.0 [expr {$low - 0.45}]
pin vmid m3 0.0 [expr {$low + 2.57}]
pin vss m3 0.0 [expr {$low + 0.86}]
pin vhi m4 19.0 20.0
pin vhi_pullup m4 29.4 20.0
pin out m4 40.4 17.3
pin floor m4 1.2 19.0
pin well m4 2.0 19.5
pin vdd m3 -61.7 $t_vdd
pin hold_hi m4 -79.04 25.0
pin hold_lo m4 -45.0 25.0
pin rel m4 -34.5 25.0

foreach cell {basil_highside basil_highside_shifter basil_pullup basil_clamp} {
    load $cell
    gds write build/layout/$cell.gds
}
quit -noprompt
