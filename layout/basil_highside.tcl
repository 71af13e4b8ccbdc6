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

# devices left to right from x with their guard rings apart by gap
proc row {x y gap devices} {
    foreach {name model w l nf options} $devices {
        place $name $model $w $l $nf $x $y {*}$options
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

# left side of the guard ring
proc ring {name} { list [at $name left] [at $name cy] }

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

# low side: chains on metal1, gates on VMID, SET and RST from the lower poly contacts
m1 [sd settail 1] [sd setin 0]
m1 [sd setin 1] [sd setcasc 0]
m1 [sd rstcasc 1] [sd rstin 0]
m1 [sd rstin 1] [sd rsttail 0]
run [expr {$low + 2.57}] [list [gp settail] [gp setcasc] [gp rstcasc] [gp rsttail]] {0.0}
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

# the leg
load basil_highside -silent
box values 0 0 0 0
getcell basil_highside_shifter child 0 0 parent 0 0
getcell basil_pullup child 0 0 parent 0 0

# shifter output to the pull-up gate, FLOOR to the cascode gate, WELL and TOP to the pair
drop 14.6 [list [at qbp cy] 22.2]
hline 22.2 14.6 [lindex [gp main] 0]
drop 1.2 [list [at cdummyl gate] 22.85]
hline 22.85 1.2 [lindex [gp cascode] 0]
drop 2.0 [list [at cdummyl cy] 23.5]
hline 23.5 2.0 [at main left]
hline $top_mirror 19.0 29.4

pin set m3 0.0 [expr {$low + 0.2}]
pin rst m3 0.0 [expr {$low - 0.45}]
pin vmid m3 0.0 [expr {$low + 2.57}]
pin vss m3 0.0 [expr {$low + 0.86}]
pin vhi m4 29.4 20.0
pin out m4 40.4 17.3
pin floor m4 1.2 19.0
pin well m4 2.0 19.5

foreach cell {basil_highside basil_highside_shifter basil_pullup} {
    load $cell
    gds write build/layout/$cell.gds
}
quit -noprompt
