# Placement and channel routing for hand-placed leaf cells in Magic (IHP SG13G2)
#
# Devices sit in rows with horizontal channels between them. A net gets one
# Metal3 track in each channel it uses, Metal2 stubs from its pins to the
# track, and a Metal4 column wherever it has to pass from one channel to
# another. Rails are Metal1 strips over tap diffusion; their stubs end on the
# strip. Every coordinate is in microns.

namespace eval leaf {
    variable grid 0.005
    variable pitch 0.6
    variable wire 0.2
    variable pad 0.36
    variable cut 0.2
    variable column_space 0.7
    variable vias {}
    variable nets {}
    variable order {}
    variable channels {}
    variable rails {}
    variable columns {}
    variable used {}
    variable xmin 0
    variable xmax 0
}

proc leaf::reset {} {
    foreach var {vias nets order channels rails columns used} {
        set ::leaf::$var {}
    }
}

proc leaf::snap {value} {
    return [format %.3f [expr {round($value / $::leaf::grid) * $::leaf::grid}]]
}

proc leaf::rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

# vertical or horizontal wire of the given width, centred on the segment
proc leaf::wire {layer x1 y1 x2 y2 {width ""}} {
    if {$width eq ""} {set width $::leaf::wire}
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# Vias are painted after all metal, because paint on a contact can replace it.
proc leaf::via {name x y} {
    set layers [dict get {v1 {m1 m2} v2 {m2 m3} v3 {m3 m4} v4 {m4 m5}} $name]
    set half [expr {$::leaf::pad / 2.0}]
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    lappend ::leaf::vias [list $name $x $y]
}

proc leaf::paint_vias {} {
    set half [expr {$::leaf::cut / 2.0}]
    foreach item $::leaf::vias {
        lassign $item name x y
        rect $name [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set ::leaf::vias {}
}

# stack of vias from layer index low to high (1 = metal1)
proc leaf::stack {low high x y} {
    for {set level $low} {$level < $high} {incr level} {
        via v$level $x $y
        # a lone pad between two vias is under the minimum area
        if {$level > $low} {
            rect m$level [expr {$x - 0.3}] [expr {$y - 0.18}] [expr {$x + 0.3}] [expr {$y + 0.18}]
        }
    }
}

# ---------------------------------------------------------------- MIM capacitors

# Place a cap_cmim with its Metal5 plate's lower left corner at (x, y); returns the plate box.
proc leaf::cap {name x y w l} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    return [bbox $name]
}

# Bottom plate: a via4 in the plate's margin at the given corner; returns the Metal4 point.
proc leaf::cap_bottom {plate corner} {
    lassign $plate x1 y1 x2 y2
    set x [expr {[string match *w $corner] ? $x1 + 0.3 : $x2 - 0.3}]
    set y [expr {[string match s* $corner] ? $y1 + 0.3 : $y2 - 0.3}]
    via v4 $x $y
    return [list [snap $x] [snap $y]]
}

# Top plate: a TopMetal1 strap from the plate's centre out to a Metal5 island past the
# edge in direction dir (n, s, e, w); returns the Metal4 point under the island.
proc leaf::cap_top {plate dir} {
    lassign $plate x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    switch $dir {
        n {set edge $y2; set sign 1}
        s {set edge $y1; set sign -1}
        e {set edge $x2; set sign 1}
        w {set edge $x1; set sign -1}
    }
    set near [expr {$edge + $sign * 0.8}]
    set far [expr {$edge + $sign * 2.8}]
    set top5 [expr {$edge + $sign * 2.2}]
    set low4 [expr {$edge + $sign * 1.2}]
    set strap_end [expr {$edge + $sign * 3.0}]
    if {$dir in {n s}} {
        rect m6 [expr {$cx - 0.82}] $cy [expr {$cx + 0.82}] $strap_end
        rect m5 [expr {$cx - 0.6}] $near [expr {$cx + 0.6}] $far
        rect v5 [expr {$cx - 0.31}] [expr {$top5 - 0.31}] [expr {$cx + 0.31}] [expr {$top5 + 0.31}]
        set point [list $cx $low4]
    } else {
        rect m6 $cx [expr {$cy - 0.82}] $strap_end [expr {$cy + 0.82}]
        rect m5 $near [expr {$cy - 0.6}] $far [expr {$cy + 0.6}]
        rect v5 [expr {$top5 - 0.31}] [expr {$cy - 0.31}] [expr {$top5 + 0.31}] [expr {$cy + 0.31}]
        set point [list $low4 $cy]
    }
    lassign $point px py
    via v4 $px $py
    return [list [snap $px] [snap $py]]
}

# Place a generated device with its lower left corner at (x, y); returns its right edge.
proc leaf::device {name type x y args} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set bbox [box values]
    select clear
    return [lindex $bbox 2]
}

proc leaf::bbox {name} {
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

# centre of a port label inside a placed device
proc leaf::pin {inst label} {
    box values -1000 -1000 -1000 -1000
    findlabel $inst/$label
    lassign [box values] x1 y1 x2 y2
    if {$x1 == -1000 && $y1 == -1000} {
        error "no label $label in $inst"
    }
    return [list [snap $x1] [snap $y1]]
}

# ---------------------------------------------------------------- routing

proc leaf::channel {name y0 y1 {from bottom}} {
    dict set ::leaf::channels $name [dict create y0 $y0 y1 $y1 from $from reserved {}]
}

# The reserved net takes the channel's first track, next to the side it counts from.
proc leaf::reserve {channel net} {
    dict with ::leaf::channels $channel {lappend reserved $net}
}

# A Metal1 rail at height y along the whole cell; stubs of its net in this channel end on it.
proc leaf::rail {net channel y} {
    dict set ::leaf::rails $net,$channel $y
}

# Terminals:
#   pin INST LABEL CHANNEL   device pin with Metal2 on it
#   m1 X Y CHANNEL           point on Metal1 (a via1 is added)
#   m2 X Y CHANNEL           point on Metal2
#   m4 X Y CHANNEL           Metal4 from (X, Y) to the track; the caller lands it at Y
#   edge left|right CHANNEL  track runs to the cell's edge and carries the port label
proc leaf::connect {net args} {
    if {![dict exists $::leaf::nets $net]} {lappend ::leaf::order $net}
    foreach terminal $args {
        dict lappend ::leaf::nets $net $terminal
    }
}

proc leaf::terminal_point {terminal} {
    switch [lindex $terminal 0] {
        pin {
            lassign $terminal kind inst label channel
            lassign [pin $inst $label] x y
        }
        m1 - m2 - m4 {
            lassign $terminal kind x y channel
        }
        edge {
            lassign $terminal kind side channel
            set x [expr {$side eq "left" ? $::leaf::xmin : $::leaf::xmax}]
            set y ""
        }
        default {error "unknown terminal $terminal"}
    }
    return [list $kind $x $y $channel]
}

proc leaf::free_column {x} {
    foreach used $::leaf::columns {
        if {abs($used - $x) < $::leaf::column_space} {return 0}
    }
    return 1
}

proc leaf::pick_column {xs} {
    set sorted [lsort -real $xs]
    set middle [lindex $sorted [expr {[llength $sorted] / 2}]]
    for {set step 0} {$step < 400} {incr step} {
        foreach sign {1 -1} {
            set x [snap [expr {$middle + $sign * $step * 0.1}]]
            if {$x > $::leaf::xmin + 0.5 && $x < $::leaf::xmax - 0.5 && [free_column $x]} {
                lappend ::leaf::columns $x
                return $x
            }
        }
    }
    error "no free column near $middle"
}

proc leaf::track_y {channel index} {
    set info [dict get $::leaf::channels $channel]
    set offset [expr {$::leaf::pitch / 2.0 + $index * $::leaf::pitch}]
    if {[dict get $info from] eq "bottom"} {
        set y [expr {[dict get $info y0] + $offset}]
        set limit [expr {[dict get $info y1] - $::leaf::pitch / 2.0}]
        if {$y > $limit + 0.001} {error "channel $channel is full at track $index"}
    } else {
        set y [expr {[dict get $info y1] - $offset}]
        set limit [expr {[dict get $info y0] + $::leaf::pitch / 2.0}]
        if {$y < $limit - 0.001} {error "channel $channel is full at track $index"}
    }
    return [snap $y]
}

# Left-edge track assignment for one channel; spans is a list of {net left right}.
proc leaf::assign_tracks {channel spans} {
    set reserved [dict get $::leaf::channels $channel reserved]
    set result {}
    set index 0
    foreach net $reserved {
        foreach span $spans {
            if {[lindex $span 0] eq $net} {
                dict set result $net $index
                incr index
                break
            }
        }
    }
    set ends [lrepeat $index 1e9]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        if {[dict exists $result $net]} {continue}
        set placed 0
        for {set i $index} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + $::leaf::pitch <= $left} {
                dict set result $net $i
                lset ends $i $right
                set placed 1
                break
            }
        }
        if {!$placed} {
            dict set result $net [llength $ends]
            lappend ends $right
        }
    }
    return $result
}

proc leaf::route {} {
    # terminal points and the channels of each net
    set points {}
    foreach net $::leaf::order {
        foreach terminal [dict get $::leaf::nets $net] {
            dict lappend points $net [terminal_point $terminal]
        }
    }

    # fixed Metal4 columns first, then one link column per net that spans channels
    foreach net $::leaf::order {
        foreach point [dict get $points $net] {
            lassign $point kind x y channel
            if {$kind eq "m4"} {lappend ::leaf::columns $x}
        }
    }
    set links {}
    foreach net $::leaf::order {
        set used {}
        set xs {}
        foreach point [dict get $points $net] {
            lassign $point kind x y channel
            if {$channel ni $used} {lappend used $channel}
            if {$kind ne "edge"} {lappend xs $x}
        }
        if {[llength $used] > 1} {
            dict set links $net [pick_column $xs]
        }
        dict set ::leaf::used $net $used
    }

    # spans and tracks per channel (rails take no track)
    set spans {}
    foreach net $::leaf::order {
        foreach channel [dict get $::leaf::used $net] {
            if {[dict exists $::leaf::rails $net,$channel]} {continue}
            set xs {}
            foreach point [dict get $points $net] {
                lassign $point kind x y ch
                if {$ch eq $channel} {lappend xs $x}
            }
            if {[dict exists $links $net]} {lappend xs [dict get $links $net]}
            set xs [lsort -real $xs]
            dict lappend spans $channel [list $net [lindex $xs 0] [lindex $xs end]]
        }
    }
    set track {}
    dict for {channel list} $spans {
        dict for {net index} [assign_tracks $channel $list] {
            dict set track $net,$channel [track_y $channel $index]
        }
    }
    dict for {key y} $::leaf::rails {
        dict set track $key $y
    }

    # draw
    set half [expr {$::leaf::pad / 2.0}]
    foreach net $::leaf::order {
        set ys {}
        foreach channel [dict get $::leaf::used $net] {
            set y [dict get $track $net,$channel]
            set rail [dict exists $::leaf::rails $net,$channel]
            lappend ys $y
            set xs {}
            foreach point [dict get $points $net] {
                lassign $point kind x yp ch
                if {$ch ne $channel} {continue}
                lappend xs $x
                switch $kind {
                    pin - m1 - m2 {
                        if {$kind eq "m1"} {via v1 $x $yp}
                        if {$kind eq "pin"} {
                            # narrow devices have too little Metal1 on their contacts
                            set toward [expr {$y < $yp ? -0.4 : 0.4}]
                            rect m1 [expr {$x - 0.13}] $yp [expr {$x + 0.13}] [expr {$yp + $toward}]
                        }
                        wire m2 $x $yp $x $y
                        if {$rail} {via v1 $x $y} else {via v2 $x $y}
                    }
                    m4 {
                        wire m4 $x $yp $x $y
                        if {$rail} {stack 1 4 $x $y} else {via v3 $x $y}
                    }
                    edge {
                        set port($net) [list $x $y [expr {$rail ? "metal1" : "metal3"}]]
                    }
                }
            }
            if {[dict exists $links $net]} {
                set x [dict get $links $net]
                lappend xs $x
                if {$rail} {stack 1 4 $x $y} else {via v3 $x $y}
            }
            if {!$rail} {
                set xs [lsort -real $xs]
                set left [expr {[lindex $xs 0] - $half}]
                set right [expr {[lindex $xs end] + $half}]
                if {$right - $left < 0.6} {set right [expr {$left + 0.6}]}
                if {[lindex $xs 0] <= $::leaf::xmin} {set left $::leaf::xmin}
                if {[lindex $xs end] >= $::leaf::xmax} {set right $::leaf::xmax}
                wire m3 $left $y $right $y $::leaf::pad
            }
        }
        puts "route: $net tracks $ys link [expr {[dict exists $links $net] ? [dict get $links $net] : {-}}]"
        if {[dict exists $links $net]} {
            set ys [lsort -real $ys]
            wire m4 [dict get $links $net] [lindex $ys 0] [dict get $links $net] [lindex $ys end]
        }
    }
    foreach net [array names port] {
        lassign $port($net) x y layer
        set inward [expr {$x <= $::leaf::xmin ? 0.1 : -0.1}]
        box values [snap $x] [snap [expr {$y - 0.1}]] [snap [expr {$x + $inward}]] [snap [expr {$y + 0.1}]]
        label $net c $layer
    }
    return $track
}

# Port label on a rectangle already drawn
proc leaf::port_label {net layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $net c $layer
}

proc leaf::make_ports {names} {
    set index 1
    foreach name $names {
        select clear
        if {[catch {findlabel $name}]} {error "port $name has no label"}
        select area label
        port make $index
        incr index
    }
    select clear
}
