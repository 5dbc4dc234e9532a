# twirlq_tff layout: TSPC toggle flip-flop and current-starved q stage

# q-stage unit counts, both even (units are drawn in drain-sharing pairs)
set copies 42
set refs 4
set nmos_rows 2
set pmos_rows 1

# rails, tracks and ports
set rail_half 0.3
set row_gap 0.35
set track_pitch 0.6
set port_h 2.4
set strap_w 0.8

set top twirlq_tff
cellname create $top
load $top
catch {cellname delete (UNNAMED)}
snap internal

proc on_grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Generator cells, measured once per parameter set

array set cells {}

proc mkcell {type w l nf side} {
    global cells top
    set key "$type $w $l $nf $side"
    if {[info exists cells($key)]} { return $cells($key) }
    set name [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf m 1 \
        topc [expr {$side > 0}] botc [expr {$side < 0}] \
        viasrc 0 viadrn 0 viagate 0 doports 0 guard 0]
    load $name
    box values -100000 -100000 100000 100000
    select clear
    select area [expr {[string match *pmos $type] ? "pdc" : "ndc"}]
    lassign [select bbox] cx1 cy1 cx2 cy2
    select clear
    select area pc
    lassign [select bbox] px1 py1 px2 py2
    select clear
    load $top
    set pitch [expr {($cx2 - $cx1 - 0.16) / $nf}]
    set py [expr {($py1 + $py2) / 2.0}]
    # the bar keeps 0.18 from the strips, which matters on dogbone devices
    set inner [expr {max(abs($py) - 0.08, ($side > 0 ? $cy2 : -$cy1) + 0.18)}]
    set outer [expr {max(abs($py) + 0.22, $inner + 0.3)}]
    set info [dict create name $name w $w l $l nf $nf side $side pitch $pitch \
        s0 [expr {$cx1 + 0.08}] sy1 $cy1 sy2 $cy2 py $py inner $inner outer $outer \
        hw [expr {($px2 - $px1 - ($nf - 1) * $pitch) / 2.0 + 0.05}]]
    set cells($key) $info
    return $info
}

# Distance from a rail centre to the diffusion centre of a device, and from
# the rail centre to the outer edge of its gate bar
proc rail_offset {w} {
    global rail_half row_gap
    return [expr {$rail_half + $row_gap + $w / 2.0 + 0.18}]
}

proc bar_reach {info} {
    return [expr {[rail_offset [dict get $info w]] + [dict get $info outer]}]
}

# Place a cell on a band; returns strip and gate positions in leaf coordinates
proc place {type w l nf x band} {
    global bands
    set side [dict get $bands($band) side]
    set info [mkcell $type $w $l $nf $side]
    set yr [dict get $bands($band) rail]
    set yc [on_grid [expr {$yr + $side * [rail_offset $w]}]]
    set pitch [dict get $info pitch]
    set xc [on_grid [expr {$x - [dict get $info s0]}]]
    getcell [dict get $info name] child 0 0 parent ${xc}um ${yc}um
    set strips {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$xc + [dict get $info s0] + $k * $pitch}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$xc + [dict get $info s0] + ($k + 0.5) * $pitch}]
    }
    dict set info band $band
    dict set info yc $yc
    dict set info strips $strips
    dict set info gates $gates
    dict set info py [expr {$yc + [dict get $info py]}]
    dict set info sy1 [expr {$yc + [dict get $info sy1]}]
    dict set info sy2 [expr {$yc + [dict get $info sy2]}]
    return $info
}

# Tracks: M3 lines along a band, drawn at the end from the collected reach

array set reach {}
set stubs {}

# The PMOS q band routes on the channel tracks; q runs over the TSPC on the
# track that nbias uses under the arrays
proc tb {band} { return [expr {$band eq "pq" ? "nq1" : $band}] }

proc track_y {band net} {
    global bands track_pitch
    set band [tb $band]
    if {$net eq "q"} { set net nbias }
    set side [dict get $bands($band) side]
    set index [lsearch -exact [dict get $bands($band) tracks] $net]
    if {$index < 0} { error "no track $net in band $band" }
    return [expr {[dict get $bands($band) base] + $side * $index * $track_pitch}]
}

proc hook {band net x} {
    global reach
    set band [tb $band]
    set key "$band $net"
    if {[info exists reach($key)]} {
        lassign $reach($key) a b
        set reach($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set reach($key) [list $x $x]
    }
}

# M2 stub from a via1 at (x, y) to the track of net, with via2 on the track
proc stub {band net x y} {
    global stubs
    set yt [track_y $band $net]
    set side [expr {$yt > $y ? 1 : -1}]
    rect m2 [expr {$x - 0.1}] [expr {$y - $side * 0.15}] [expr {$x + 0.1}] [expr {$yt + $side * 0.15}]
    cut via1 $x $y
    cut via2 $x $yt
    hook $band $net $x
    lappend stubs [list $x [expr {min($y, $yt)}] [expr {max($y, $yt)}] $net]
}

# Strip k to the band rail in M1
proc to_rail {info k} {
    global bands rail_half
    set x [lindex [dict get $info strips] $k]
    set yr [dict get $bands([dict get $info band]) rail]
    if {[dict get $info side] > 0} {
        rect m1 [expr {$x - 0.13}] $yr [expr {$x + 0.13}] [dict get $info sy2]
    } else {
        rect m1 [expr {$x - 0.13}] [dict get $info sy1] [expr {$x + 0.13}] $yr
    }
}

# Strip k to a track: via1 at the rail-side end of the strip, clear of the gate pads
proc to_track {info k net} {
    set x [lindex [dict get $info strips] $k]
    set side [dict get $info side]
    set y1 [dict get $info sy1]
    set y2 [dict get $info sy2]
    if {$side > 0} {
        set lo [expr {min($y1, $y2 - 0.36)}]
        set hi [expr {$lo + 0.36}]
    } else {
        set hi [expr {max($y2, $y1 + 0.36)}]
        set lo [expr {$hi - 0.36}]
    }
    rect m1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi
    stub [dict get $info band] $net $x [expr {($lo + $hi) / 2.0}]
}

# M1 gate bar over the pads of gates g1..g2, widened away from the diffusion,
# optionally stretched to cover x; the stretched part carries the vias
proc bar {info g1 g2 args} {
    set gates [dict get $info gates]
    set hw [dict get $info hw]
    set xa [expr {[lindex $gates $g1] - $hw}]
    set xb [expr {[lindex $gates $g2] + $hw}]
    set py [dict get $info py]
    set side [dict get $info side]
    rect m1 $xa [expr {$py - $side * 0.08}] $xb [expr {$py + $side * 0.22}]
    foreach x $args {
        set xa [expr {min($xa, $x - 0.15)}]
        set xb [expr {max($xb, $x + 0.15)}]
    }
    set yi [expr {[dict get $info yc] + $side * [dict get $info inner]}]
    rect m1 $xa $yi $xb [expr {$yi + $side * 0.3}]
}

proc bar_y {info} {
    return [expr {[dict get $info yc] + [dict get $info side] * ([dict get $info inner] + 0.15)}]
}

# Gates g1..g2 to a track through a via on the bar at x
proc gate_to {info g1 g2 x net} {
    bar $info $g1 $g2 $x
    stub [dict get $info band] $net $x [bar_y $info]
}

# Dummy gates g1..g2 tied to strip k, which goes to the rail
proc tie {info g1 g2 k} {
    set x [lindex [dict get $info strips] $k]
    bar $info $g1 $g2 $x
    set py [dict get $info py]
    if {[dict get $info side] > 0} {
        rect m1 [expr {$x - 0.13}] [dict get $info sy2] [expr {$x + 0.13}] $py
    } else {
        rect m1 [expr {$x - 0.13}] $py [expr {$x + 0.13}] [dict get $info sy1]
    }
    to_rail $info $k
}

# Short M1 link between facing strips of two neighbouring cells, at their rail-side ends
proc link {d1 k1 d2 k2} {
    set x1 [lindex [dict get $d1 strips] $k1]
    set x2 [lindex [dict get $d2 strips] $k2]
    if {[dict get $d1 side] > 0} {
        set ya [expr {min([dict get $d1 sy1], [dict get $d2 sy1])}]
        set yb [expr {$ya + 0.16}]
        rect m1 [expr {$x1 - 0.13}] $ya [expr {$x1 + 0.13}] [dict get $d1 sy1]
        rect m1 [expr {$x2 - 0.13}] $ya [expr {$x2 + 0.13}] [dict get $d2 sy1]
    } else {
        set yb [expr {max([dict get $d1 sy2], [dict get $d2 sy2])}]
        set ya [expr {$yb - 0.16}]
        rect m1 [expr {$x1 - 0.13}] [dict get $d1 sy2] [expr {$x1 + 0.13}] $yb
        rect m1 [expr {$x2 - 0.13}] [dict get $d2 sy2] [expr {$x2 + 0.13}] $yb
    }
    rect m1 [expr {$x1 - 0.13}] $ya [expr {$x2 + 0.13}] $yb
}

# Matched row: dummy, drain-sharing pairs by slot label, dummy.
# Supply strips go to the rail, drains to the track of their net, active gates
# to the gate track through vias on the bar at source strips.
proc matched_row {type w l labels x band nets gate_net} {
    set nf [expr {2 * [llength $labels] + 2}]
    set d [place $type $w $l $nf $x $band]
    set strips [dict get $d strips]

    set gate_class [list X]
    foreach label $labels { lappend gate_class $label $label }
    lappend gate_class X

    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0 && $k > 0 && $k < $nf} {
            set label [lindex $labels [expr {($k - 2) / 2}]]
            if {$label ne "X"} {
                to_track $d $k [dict get $nets $label]
                continue
            }
        }
        to_rail $d $k
    }

    # gate runs
    set g 0
    while {$g < $nf} {
        set active [expr {[lindex $gate_class $g] ne "X"}]
        set end $g
        while {$end + 1 < $nf && ([lindex $gate_class [expr {$end + 1}]] ne "X") == $active} {
            incr end
        }
        if {$active} {
            set last_x -1e9
            set first [expr {$g % 2 ? $g + 2 : $g + 1}]
            for {set k $first} {$k <= $end} {incr k 2} {
                set xs [lindex $strips $k]
                if {$xs - $last_x >= 8.0 || $k + 2 > $end} {
                    if {$xs - $last_x >= 2.0} {
                        gate_to $d $g $end $xs $gate_net
                        set last_x $xs
                    }
                }
            }
        } else {
            if {$g == 0} { tie $d $g $end 0 } else { tie $d $g $end $nf }
        }
        set g [expr {$end + 1}]
    }
    return $d
}

# Slot labels for a mirror array: C for copy pairs, R for reference pairs,
# X for dummy pairs that square the array. References take the slots nearest
# the centre in point-mirrored pairs; dummies take the row ends.
proc assign {ncopy nref rows} {
    if {$ncopy % 2 || $nref % 2} { error "unit counts must be even" }
    set pairs [expr {($ncopy + $nref) / 2}]
    set cols [expr {($pairs + $rows - 1) / $rows}]
    set empty [expr {$rows * $cols - $pairs}]
    set rc [expr {($rows - 1) / 2.0}]
    set cc [expr {($cols - 1) / 2.0}]
    set slots {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set grid($r,$c) C
            lappend slots [list $r $c [expr {abs($c - $cc) * 10 + abs($r - $rc)}] \
                [expr {($c - $cc) ** 2 + ($r - $rc) ** 2}]]
        }
    }

    set left $empty
    foreach s [lsort -real -decreasing -index 2 $slots] {
        if {$left == 0} break
        lassign $s r c
        set mr [expr {$rows - 1 - $r}]
        set mc [expr {$cols - 1 - $c}]
        if {$grid($r,$c) ne "C"} continue
        set grid($r,$c) X
        incr left -1
        if {$left > 0 && $grid($mr,$mc) eq "C"} {
            set grid($mr,$mc) X
            incr left -1
        }
    }

    set left [expr {$nref / 2}]
    foreach s [lsort -real -increasing -index 3 $slots] {
        if {$left == 0} break
        lassign $s r c
        set mr [expr {$rows - 1 - $r}]
        set mc [expr {$cols - 1 - $c}]
        if {$grid($r,$c) ne "C"} continue
        if {$mr == $r && $mc == $c} {
            if {$left % 2 == 1} { set grid($r,$c) R; incr left -1 }
            continue
        }
        if {$left >= 2 && $grid($mr,$mc) eq "C"} {
            set grid($r,$c) R
            set grid($mr,$mc) R
            incr left -2
        } elseif {$left == 1} {
            set grid($r,$c) R
            incr left -1
        }
    }

    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set c 0} {$c < $cols} {incr c} { lappend row $grid($r,$c) }
        lappend result $row
    }
    return $result
}

# Supply rail: M1 over a tap strip, from x1 to x2
proc rail {band x1 x2 tx1 tx2} {
    global bands
    set yr [dict get $bands($band) rail]
    rect m1 $x1 [expr {$yr - 0.3}] $x2 [expr {$yr + 0.3}]
    if {[dict get $bands($band) kind] eq "n"} {
        rect psd $tx1 [expr {$yr - 0.15}] $tx2 [expr {$yr + 0.15}]
        rect psc [expr {$tx1 + 0.07}] [expr {$yr - 0.08}] [expr {$tx2 - 0.07}] [expr {$yr + 0.08}]
    } else {
        rect nsd $tx1 [expr {$yr - 0.15}] $tx2 [expr {$yr + 0.15}]
        rect nsc [expr {$tx1 + 0.07}] [expr {$yr - 0.08}] [expr {$tx2 - 0.07}] [expr {$yr + 0.08}]
    }
}

# Bands, bottom to top. Each holds a rail, one row of devices and its tracks;
# the channel band's tracks are shared with the PMOS band above it.

set q_labels [assign $copies $refs $nmos_rows]
set p_labels [assign $copies $refs $pmos_rows]
set bias_labels [assign 4 4 1]

puts "NMOS q-stage rows: $q_labels"
puts "PMOS q-stage rows: $p_labels"
puts "bias NMOS row: $bias_labels"

set nmos_q_w 0.25
set nmos_q_l 1
set pmos_q_w 0.8
set pmos_q_l 0.4

set band_order {nb nq0 nq1 pq pb}
set band_tracks(nb) {mbias pbias nbias}
set band_tracks(nq0) {xn nbias}
set band_tracks(nq1) {xn nbias b clkt a stateb state pbias xp}
set band_tracks(pq) {}
set band_tracks(pb) {pbias mbias nbias ibq}

# widest bar reach of each band, from the cells it holds
set band_cells(nb) {{sg13_lv_nmos 0.5 4 10} {sg13_lv_nmos 2 4 2}}
set band_cells(nq0) {{sg13_lv_nmos 0.25 1 26}}
set band_cells(nq1) {{sg13_lv_nmos 0.25 1 26} {sg13_lv_nmos 1 0.13 1} {sg13_lv_nmos 2 0.13 1}
    {sg13_lv_nmos 2.2 0.13 1} {sg13_lv_nmos 0.15 0.5 1} {sg13_lv_nmos 2 0.13 2}}
set band_cells(pq) {{sg13_lv_pmos 0.8 0.4 48} {sg13_lv_pmos 0.5 0.13 1} {sg13_lv_pmos 0.4 0.13 1}
    {sg13_lv_pmos 1 0.13 1} {sg13_lv_pmos 0.15 0.5 1} {sg13_lv_pmos 3 0.13 1}
    {sg13_lv_pmos 3 0.13 2} {sg13_lv_pmos 4 0.13 2}}
set band_cells(pb) {{sg13_lv_pmos 1 1 12} {sg13_lv_pmos 2 4 2}}

set y [expr {$port_h / 2.0}]
set prev_top 0
foreach band $band_order {
    set kind [string index $band 0]
    set side [expr {$kind eq "n" ? 1 : -1}]
    set reachmax 0
    foreach c $band_cells($band) {
        lassign $c type w l nf
        set reachmax [expr {max($reachmax, [bar_reach [mkcell $type $w $l $nf $side]])}]
    }
    set ntracks [llength $band_tracks($band)]
    if {$side > 0} {
        if {$band ne [lindex $band_order 0]} { set y [expr {$prev_top + $row_gap + $rail_half}] }
        set base [expr {$y + $reachmax + $row_gap + 0.15}]
        set prev_top [expr {$base + ($ntracks - 1) * $track_pitch + 0.15}]
    } else {
        # PMOS: tracks below the row, rail above
        if {$ntracks > 0} {
            set lowest [expr {$prev_top + $row_gap + 0.15}]
            set base [expr {$lowest + ($ntracks - 1) * $track_pitch}]
            set y [expr {$base + $row_gap + 0.15 + $reachmax}]
        } else {
            set base 0
            set y [expr {$prev_top + $row_gap + $reachmax}]
        }
        set prev_top [expr {$y + $rail_half}]
    }
    set bands($band) [dict create kind $kind side $side rail [on_grid $y] \
        base [on_grid $base] tracks $band_tracks($band)]
}
set channel_top [expr {[track_y nq1 xp] + 0.15}]

# Columns, left to right: M4 ties for the bias nets, q-stage arrays, switches, TSPC.
# The TSPC sits by the switches to keep stateb short; clkt comes across from the left.
set x_taps 0.4
set x_bias 2.0
set x_col(nbias) 2.0
set x_col(pbias) 2.6
set x_col(mbias) 3.2
set x_array 4.0

# q-stage arrays
set n_nets [dict create C xn R nbias]
set p_nets [dict create C xp R pbias]
set nq_rows {}
set r 0
foreach labels $q_labels {
    set band [expr {$r == 0 ? "nq0" : "nq1"}]
    if {$r > 1} { error "the NMOS q-stage array is drawn in at most two rows" }
    lappend nq_rows [matched_row sg13_lv_nmos $nmos_q_w $nmos_q_l $labels $x_array $band $n_nets nbias]
    incr r
}
set pq_row [matched_row sg13_lv_pmos $pmos_q_w $pmos_q_l [lindex $p_labels 0] $x_array pq $p_nets pbias]
if {[llength $p_labels] > 1} { error "the PMOS q-stage array is drawn in one row" }
set x_array_end [expr {max([lindex [dict get [lindex $nq_rows end] strips] end], [lindex [dict get $pq_row strips] end])}]

# Switches: source | stateb | q | stateb | source
set x_sw [on_grid [expr {$x_array_end + 1.2}]]
set mnw [place sg13_lv_nmos 2 0.13 2 $x_sw nq1]
set mpw [place sg13_lv_pmos 3 0.13 2 $x_sw pq]
foreach {d src} [list $mnw xn $mpw xp] {
    to_track $d 0 $src
    to_track $d 1 q
    to_track $d 2 $src
    gate_to $d 0 1 [expr {[lindex [dict get $d strips] 2] + 0.6}] stateb
}
set x_col(xn) [on_grid [expr {[lindex [dict get $mnw strips] 0] - 0.6}]]

# TSPC NMOS, on the channel band
set p 1.25
set x_tspc [on_grid [expr {[lindex [dict get $mnw strips] end] + 1.6}]]
set x [expr {$x_tspc + 0.4}]
set mn1 [place sg13_lv_nmos 1 0.13 1 $x nq1]
set mn2 [place sg13_lv_nmos 2 0.13 1 [expr {$x + $p}] nq1]
set mn3 [place sg13_lv_nmos 2 0.13 1 [expr {$x + 2 * $p}] nq1]
set mn5 [place sg13_lv_nmos 1 0.13 1 [expr {$x + 3 * $p}] nq1]
set mn4 [place sg13_lv_nmos 1 0.13 1 [expr {$x + 4 * $p}] nq1]
set mn7 [place sg13_lv_nmos 0.15 0.5 1 [expr {$x + 5 * $p}] nq1]
set mn6 [place sg13_lv_nmos 2.2 0.13 1 [expr {$x + 6 * $p + 0.3}] nq1]

# MN1: VSS | state | a
to_rail $mn1 0
gate_to $mn1 0 0 [lindex [dict get $mn1 strips] 0] state
to_track $mn1 1 a
# MN2: b | a | n2, MN3: n2 | clkt | VSS
to_track $mn2 0 b
gate_to $mn2 0 0 [lindex [dict get $mn2 strips] 1] a
link $mn2 1 $mn3 0
gate_to $mn3 0 0 [lindex [dict get $mn3 strips] 1] clkt
to_rail $mn3 1
# MN5: VSS | b | n3, MN4: n3 | clkt | state
to_rail $mn5 0
gate_to $mn5 0 0 [lindex [dict get $mn5 strips] 0] b
link $mn5 1 $mn4 0
gate_to $mn4 0 0 [lindex [dict get $mn4 strips] 0] clkt
to_track $mn4 1 state
# MN7: state | stateb | VSS
link $mn4 1 $mn7 0
gate_to $mn7 0 0 [lindex [dict get $mn7 strips] 1] stateb
to_rail $mn7 1
# MN6: VSS | state | stateb
to_rail $mn6 0
gate_to $mn6 0 0 [lindex [dict get $mn6 strips] 0] state
to_track $mn6 1 stateb

# TSPC PMOS, facing the NMOS across the channel. The offset keeps every
# PMOS stub clear of the NMOS stubs that reach past its track.
set x [expr {$x_tspc + 0.4 + 1.3}]
set mp1 [place sg13_lv_pmos 0.5 0.13 1 $x pq]
set mp2 [place sg13_lv_pmos 0.4 0.13 1 [expr {$x + 1.1}] pq]
set mp3 [place sg13_lv_pmos 1 0.13 1 [expr {$x + 2.5}] pq]
set mpk [place sg13_lv_pmos 0.15 0.5 1 [expr {$x + 3.6}] pq]
set mp4 [place sg13_lv_pmos 3 0.13 1 [expr {$x + 5.1}] pq]
set mp7 [place sg13_lv_pmos 0.15 0.5 1 [expr {$x + 6.2}] pq]
set mp6 [place sg13_lv_pmos 4 0.13 2 [expr {$x + 7.7}] pq]

# MP1: VDD | state | n1, MP2: n1 | clkt | a
to_rail $mp1 0
gate_to $mp1 0 0 [lindex [dict get $mp1 strips] 0] state
link $mp1 1 $mp2 0
gate_to $mp2 0 0 [lindex [dict get $mp2 strips] 0] clkt
to_track $mp2 1 a
# MP3: VDD | clkt | b, MPK: b | state | VDD
to_rail $mp3 0
gate_to $mp3 0 0 [lindex [dict get $mp3 strips] 0] clkt
link $mp3 1 $mpk 0
to_track $mp3 1 b
gate_to $mpk 0 0 [lindex [dict get $mn4 strips] 1] state
to_rail $mpk 1
# MP4: VDD | b | state, MP7: state | stateb | VDD
to_rail $mp4 0
gate_to $mp4 0 0 [lindex [dict get $mp4 strips] 0] b
to_track $mp4 1 state
link $mp4 1 $mp7 0
gate_to $mp7 0 0 [lindex [dict get $mn6 strips] 1] stateb
to_rail $mp7 1
# MP6, two fingers: VDD | state | stateb | state | VDD
to_rail $mp6 0
to_track $mp6 1 stateb
to_rail $mp6 2
gate_to $mp6 0 1 [lindex [dict get $mp6 strips] 0] state

# Bias NMOS: MNM (mbias) inside MNB (pbias), then MCN in two fingers
set nb_nets [dict create R mbias C pbias]
set nb [matched_row sg13_lv_nmos 0.5 4 [lindex $bias_labels 0] $x_bias nb $nb_nets mbias]
set mcn [place sg13_lv_nmos 2 4 2 [expr {[lindex [dict get $nb strips] end] + 1.0}] nb]
foreach k {0 1 2} { to_rail $mcn $k }
gate_to $mcn 0 1 [lindex [dict get $mcn strips] 1] nbias

# Bias PMOS: MPB (nbias), MPB2 (mbias) and the ibq diode MPD in one row, then
# MCI and MCP in two fingers each
set pb_nets [dict create B nbias M mbias D ibq]
set pb [matched_row sg13_lv_pmos 1 1 {B M D M B} $x_bias pb $pb_nets ibq]
set x [expr {[lindex [dict get $pb strips] end] + 1.0}]
set mci [place sg13_lv_pmos 2 4 2 $x pb]
set mcp [place sg13_lv_pmos 2 4 2 [expr {[lindex [dict get $mci strips] end] + 1.0}] pb]
foreach {d net} [list $mci ibq $mcp pbias] {
    foreach k {0 1 2} { to_rail $d $k }
    gate_to $d 0 1 [lindex [dict get $d strips] 1] $net
}

# Leaf extent
set x_tspc_end [expr {max([lindex [dict get $mn6 strips] end], [lindex [dict get $mp6 strips] end])}]
set width [on_grid [expr {$x_tspc_end + 1.0 + $strap_w + 0.6}]]
set height [on_grid [expr {[dict get $bands(pb) rail] + $port_h / 2.0}]]

# Rails and straps: M2 straps at both ends join the rails of each well
set strap_l [list $x_taps [expr {$x_taps + $strap_w}]]
set strap_r [list [expr {$width - $x_taps - $strap_w}] [expr {$width - $x_taps}]]
foreach band $band_order {
    rail $band [lindex $strap_l 0] [lindex $strap_r 1] [expr {[lindex $strap_l 1] + 0.4}] [expr {[lindex $strap_r 0] - 0.4}]
    set yr [dict get $bands($band) rail]
    foreach strap [list $strap_l $strap_r] {
        set xm [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}]
        cut via1 [expr {$xm - 0.22}] $yr
        cut via1 [expr {$xm + 0.22}] $yr
    }
}
set y_vss_top [expr {[dict get $bands(nq1) rail] + 0.3}]
set y_vdd_bot [expr {[dict get $bands(pq) rail] - 0.3}]
foreach strap [list $strap_l $strap_r] {
    lassign $strap xa xb
    rect m2 $xa 0 $xb $y_vss_top
    rect m2 $xa $y_vdd_bot $xb $height
}

# Supply ports: M3 bands along the bottom and top edges, stitched to the outer rails
rect m3 0 0 $width $port_h
rect m3 0 [expr {$height - $port_h}] $width $height
foreach {band} {nb pb} {
    set yr [dict get $bands($band) rail]
    for {set xv [expr {[lindex $strap_l 1] + 0.6}]} {$xv < [lindex $strap_r 0] - 0.6} {set xv [expr {$xv + 1.5}]} {
        rect m2 [expr {$xv - 0.2}] [expr {$yr - 0.2}] [expr {$xv + 0.2}] [expr {$yr + 0.2}]
        cut via1 $xv $yr
        cut via2 $xv $yr
    }
    foreach strap [list $strap_l $strap_r] {
        set xm [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}]
        cut via2 [expr {$xm - 0.22}] $yr
        cut via2 [expr {$xm + 0.22}] $yr
    }
}

# N-well over the PMOS bands
rect nwell [expr {$x_taps + 0.2}] [expr {$channel_top + $row_gap}] [expr {$width - $x_taps - 0.2}] [expr {$height - 0.7}]

# M4 columns for the nets shared between bands
proc column {net x bandlist} {
    global track_pitch
    set ys {}
    foreach band $bandlist {
        set yt [track_y $band $net]
        hook $band $net $x
        cut via3 $x $yt
        lappend ys $yt
    }
    rect m4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}
column nbias $x_col(nbias) {nb nq0 nq1 pb}
column pbias $x_col(pbias) {nb nq1 pb}
column mbias $x_col(mbias) {nb pb}
column xn $x_col(xn) {nq0 nq1}

# Signal ports on M3 at the leaf edges
hook nq1 clkt 0
hook pb ibq 0
hook nq1 q $width
proc port_pad {name band x1 x2} {
    set yt [track_y $band $name]
    rect m3 $x1 [expr {$yt - 0.3}] $x2 [expr {$yt + 0.3}]
}
port_pad clkt nq1 0 0.6
port_pad ibq pb 0 0.6
port_pad q nq1 [expr {$width - 0.6}] $width

# Tracks
foreach key [array names reach] {
    lassign $key band net
    lassign $reach($key) xa xb
    set yt [track_y $band $net]
    rect m3 [expr {max($xa - 0.15, 0)}] [expr {$yt - 0.15}] [expr {min($xb + 0.15, $width)}] [expr {$yt + 0.15}]
}

# Stub check: M2 stubs of different nets must not meet
set n [llength $stubs]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $stubs $i] xi ai bi neti
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $stubs $j] xj aj bj netj
        set dx [expr {abs($xi - $xj)}]
        if {$neti eq $netj && ($dx < 0.001 || $dx >= 0.41)} continue
        if {$dx < 0.41 && $ai - 0.15 < $bj + 0.36 && $aj - 0.15 < $bi + 0.36} {
            puts "STUB CLASH $neti at $xi ($ai..$bi) and $netj at $xj ($aj..$bj)"
        }
    }
}

# Port labels
proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    puts [format "port %-5s %s %.3f %.3f %.3f %.3f" $name $layer $x1 $y1 $x2 $y2]
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $index
}
set y_clkt [track_y nq1 clkt]
set y_q [track_y nq1 q]
set y_ibq [track_y pb ibq]
pin clkt m3 0 [expr {$y_clkt - 0.3}] 0.6 [expr {$y_clkt + 0.3}] 1
pin q m3 [expr {$width - 0.6}] [expr {$y_q - 0.3}] $width [expr {$y_q + 0.3}] 2
pin ibq m3 0 [expr {$y_ibq - 0.3}] 0.6 [expr {$y_ibq + 0.3}] 3
pin VDD m3 0 [expr {$height - $port_h}] $width $height 4
pin VSS m3 0 0 $width $port_h 5

puts "LEAF $width x $height"
select top cell
puts "BBOX [box values]"
writeall force
gds write $top.gds
quit -noprompt
