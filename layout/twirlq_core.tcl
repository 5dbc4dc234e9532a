# twirlq_core: front end, down-shifter, toggle flip-flop and latch, wired by hand
# Run by make from build/magic/twirlq_core; the leaves' .mag files are read from
# their own folders beside it.

set leaves {xfe twirlq_frontend xls twirlq_shifter xtff twirlq_tff xlat twirlq_latch}
foreach {id cell} $leaves {
    addpath [file join .. $cell]
}

cellname create twirlq_core
load twirlq_core
catch {cellname delete (UNNAMED)}
snap internal

# Channel and strip sizes
set gap 0.8
set supply_w 2.0
set ibq_w 0.4
set bus_w 2.5
set margin 0.5

# Drawing helpers
proc on_grid {v} {return [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

# Cuts go in last, because paint on a contact replaces it
set cuts {}
proc cut {layer x1 y1 x2 y2} {
    lappend ::cuts [list $layer $x1 $y1 $x2 $y2]
}

proc draw_cuts {} {
    foreach item $::cuts {
        rect {*}$item
    }
}

# Via array over the overlap of two rectangles, kept 0.1 inside it
proc via_on {layer a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1) + 0.1}]
    set y1 [expr {max($ay1, $by1) + 0.1}]
    set x2 [expr {min($ax2, $bx2) - 0.1}]
    set y2 [expr {min($ay2, $by2) - 0.1}]
    if {$x2 - $x1 < 0.19 || $y2 - $y1 < 0.19} {
        error "no room for $layer between {$a} and {$b}"
    }
    cut $layer $x1 $y1 $x2 $y2
}

proc label_on {name layer x1 y1 x2 y2 {index 0}} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    label $name c $layer
    if {$index > 0} {
        select area label
        port make $index
        select clear
    }
    set kind [expr {$index > 0 ? "port" : "net"}]
    puts [format "%-4s %-6s %-3s %8.3f %8.3f %8.3f %8.3f" $kind $name $layer $x1 $y1 $x2 $y2]
}

# Leaf placement and look-ups
proc place {id cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $id
}

proc unplace {id} {
    select cell $id
    delete
    select clear
}

proc bbox {id} {
    select cell $id
    set b [box values]
    select clear
    return $b
}

proc port_box {id name} {
    box values -1000 -1000 -1000 -1000
    findlabel $id/$name
    set b [box values]
    if {[lindex $b 0] == -1000} {error "no label $name in $id"}
    return $b
}

# Metal3 strip over a leaf's rail port, from x1 to x2
proc rail_stub {id name x1 x2} {
    lassign [port_box $id $name] px1 y1 px2 y2
    set stub [list $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]]
    rect m3 {*}$stub
    return $stub
}

proc mid_y {b} {return [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]}

# Measure each leaf at the origin
set lined_up {xfe det xls {det clkt} xtff {clkt q} xlat q}
foreach {id cell} $leaves {
    place $id $cell 0 0
    set size($id) [bbox $id]
    foreach name [dict get $lined_up $id] {
        set at($id,$name) [port_box $id $name]
    }
    unplace $id
}

# Heights: the latch sits on the supply strip, the others line up with it so
# that q, clkt and det each run straight across their channel
set strip_h [expr {$margin + 2 * $bus_w + $gap + $margin}]
set y(xlat) [on_grid [expr {$strip_h - [lindex $size(xlat) 1]}]]
set y(xtff) [on_grid [expr {$y(xlat) + [mid_y $at(xlat,q)] - [mid_y $at(xtff,q)]}]]
set y(xls) [on_grid [expr {$y(xtff) + [mid_y $at(xtff,clkt)] - [mid_y $at(xls,clkt)]}]]
set y(xfe) [on_grid [expr {$y(xls) + [mid_y $at(xls,det)] - [mid_y $at(xfe,det)]}]]

# Widths: front end, channel A, shifter, channel B, flip-flop, channel C, latch
set x(xfe) [on_grid [expr {$margin - [lindex $size(xfe) 0]}]]
set chan_a [expr {$x(xfe) + [lindex $size(xfe) 2] + $gap}]
set vss_a [list $chan_a [expr {$chan_a + $supply_w}]]
set ibq_a [list [expr {[lindex $vss_a 1] + $gap}] [expr {[lindex $vss_a 1] + $gap + $ibq_w}]]
set x(xls) [on_grid [expr {[lindex $ibq_a 1] + $gap - [lindex $size(xls) 0]}]]

set chan_b [expr {$x(xls) + [lindex $size(xls) 2] + $gap}]
set vss_b [list $chan_b [expr {$chan_b + $supply_w}]]
set vdd_b [list [expr {[lindex $vss_b 1] + $gap}] [expr {[lindex $vss_b 1] + $gap + $supply_w}]]
set ibq_b [list [expr {[lindex $vdd_b 1] + $gap}] [expr {[lindex $vdd_b 1] + $gap + $ibq_w}]]
set x(xtff) [on_grid [expr {[lindex $ibq_b 1] + $gap - [lindex $size(xtff) 0]}]]

set chan_c [expr {$x(xtff) + [lindex $size(xtff) 2] + $gap}]
set ibq_c [list $chan_c [expr {$chan_c + $ibq_w}]]
set x(xlat) [on_grid [expr {[lindex $ibq_c 1] + $gap - [lindex $size(xlat) 0]}]]

foreach {id cell} $leaves {
    place $id $cell $x($id) $y($id)
    set size($id) [bbox $id]
    puts "place $id $cell at $x($id) $y($id), bbox $size($id)"
}

# Signal ports at the left and bottom edges
set index 1
foreach name {ANODE IBIAS} {
    lassign [port_box xfe $name] x1 y1 x2 y2
    set yc [mid_y [list 0 $y1 0 $y2]]
    rect m3 0 [expr {$yc - 0.18}] [expr {$x2 + 0.3}] [expr {$yc + 0.18}]
    label_on $name m3 0 [expr {$yc - 0.18}] $margin [expr {$yc + 0.18}] $index
    incr index
}
foreach name {CLK TRIM0 TRIM1 TRIM2 TRIM3 BIT} {
    lassign [port_box xlat $name] x1 y1 x2 y2
    rect m3 $x1 0 $x2 $y2
    label_on $name m3 $x1 0 $x2 $margin $index
    incr index
}

# Supply strip under the latch: VSS bus below, VDD bus above, both Metal4
lassign [port_box xlat VSS] x1 y1 x2 y2
set vss_pad [list $x1 0 $x2 $y2]
set vss_bus [list [lindex $vss_a 0] $margin $x2 [expr {$margin + $bus_w}]]
lassign [port_box xlat VDD] x1 y1 x2 y2
set vdd_pad [list $x1 0 $x2 $y2]
set vdd_bus [list [lindex $vdd_b 0] [expr {$margin + $bus_w + $gap}] $x2 [expr {$margin + 2 * $bus_w + $gap}]]
foreach {pad bus} [list $vss_pad $vss_bus $vdd_pad $vdd_bus] {
    rect m3 {*}$pad
    rect m4 {*}$bus
    via_on via3 $pad $bus
}

# VSS: front-end and shifter Metal3 rails into the column in channel A
lassign $vss_a cx1 cx2
set column [list $cx1 $margin $cx2 [expr {[lindex [port_box xls VSS] 3] - 0.1}]]
rect m4 {*}$column
set fe_right [lindex $size(xfe) 2]
set ls_left [lindex $size(xls) 0]
via_on via3 [rail_stub xfe VSS [expr {$fe_right - 0.5}] $cx2] $column
via_on via3 [rail_stub xls VSS $cx1 [expr {$ls_left + 0.5}]] $column

set tff_left [lindex $size(xtff) 0]
lassign $vss_b cx1 cx2
lassign [port_box xtff VSS] x1 y1 x2 y2
set stub [list $cx1 [expr {$y1 + 0.2}] [expr {$tff_left + 0.5}] [expr {$y2 - 0.2}]]
set column [list $cx1 $margin $cx2 [lindex $stub 3]]
rect m3 {*}$stub
rect m4 {*}$column
via_on via3 $stub $column

# VDD: flip-flop band and shifter rail, both in channel B
lassign $vdd_b cx1 cx2
lassign [port_box xtff VDD] x1 y1 x2 y2
set stub [list $cx1 [expr {$y1 + 0.2}] [expr {$tff_left + 0.5}] [expr {$y2 - 0.2}]]
set column [list $cx1 [lindex $vdd_bus 1] $cx2 [lindex $stub 3]]
rect m3 {*}$stub
rect m4 {*}$column
via_on via3 $stub $column
set ls_right [lindex $size(xls) 2]
via_on via3 [rail_stub xls VDD [expr {$ls_right - 0.5}] $cx2] $column

# Timed signals, each straight across its channel
foreach {net from to half} {det xfe xls 0.18 clkt xls xtff 0.18 q xtff xlat 0.25} {
    set a [port_box $from $net]
    set b [port_box $to $net]
    set yc [mid_y $a]
    set wire [list [expr {[lindex $a 2] - 0.3}] [expr {$yc - $half}] [expr {[lindex $b 0] + 0.3}] [expr {$yc + $half}]]
    rect m3 {*}$wire
    label_on $net m3 {*}$wire
}

# ibq: up channel A, above the shifter and flip-flop, down channels B and C
set ibq_y [expr {max([lindex $size(xls) 3], [lindex $size(xtff) 3]) + $gap + 0.2}]
set run [list [lindex $ibq_a 0] [expr {$ibq_y - 0.2}] [lindex $ibq_c 1] [expr {$ibq_y + 0.2}]]
set top [on_grid [expr {max([lindex $size(xlat) 3], [lindex $run 3] + $margin)}]]
rect m3 {*}$run
label_on ibq m3 {*}$run

set a [port_box xfe ibq]
set yc [mid_y $a]
set wire [list [expr {[lindex $a 2] - 0.3}] [expr {$yc - 0.2}] [lindex $ibq_a 1] [expr {$yc + 0.2}]]
set column [list [lindex $ibq_a 0] [expr {$yc - 0.2}] [lindex $ibq_a 1] [lindex $run 3]]
rect m3 {*}$wire
rect m4 {*}$column
via_on via3 $wire $column
via_on via3 $run $column

set b [port_box xtff ibq]
set yc [mid_y $b]
set wire [list [lindex $ibq_b 0] [expr {$yc - 0.2}] [expr {[lindex $b 0] + 0.3}] [expr {$yc + 0.2}]]
set column [list [lindex $ibq_b 0] [lindex $wire 1] [lindex $ibq_b 1] [lindex $run 3]]
rect m3 {*}$wire
rect m4 {*}$column
via_on via3 $wire $column
via_on via3 $run $column

# the latch takes ibq on its own Metal4 beside the q pad
set b [port_box xlat ibq]
set yc [mid_y $b]
set column [list [lindex $ibq_c 0] [expr {$yc - 0.2}] [lindex $ibq_c 1] [lindex $run 3]]
rect m4 {*}$column
rect m4 [lindex $ibq_c 0] [expr {$yc - 0.2}] [lindex $b 2] [expr {$yc + 0.2}]
via_on via3 $run $column

# VDDHV: a Metal4 column from the front end's top rail to the top edge
lassign [port_box xfe VDDHV] x1 y1 x2 y2
set rail [list $x1 $y1 [expr {$x1 + $supply_w}] $y2]
set vddhv [list $x1 $y1 [expr {$x1 + $supply_w}] $top]
rect m4 {*}$vddhv
via_on via3 $rail $vddhv

# Supply ports
label_on VDDHV m4 [lindex $vddhv 0] [expr {$top - $margin}] [lindex $vddhv 2] $top 9
label_on VDD m3 [lindex $vdd_pad 0] 0 [lindex $vdd_pad 2] $margin 10
label_on VSS m3 [lindex $vss_pad 0] 0 [lindex $vss_pad 2] $margin 11

draw_cuts
select top cell
puts "twirlq_core bbox [box values]"
save twirlq_core
gds write twirlq_core
quit -noprompt
