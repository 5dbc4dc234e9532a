# twirlq_latch: track-and-hold, StrongARM latch, VREF divider and trim array
# Run by make from a fresh folder under build/magic; draws twirlq_trim first and writes both cells.

set base_cap 4.2
set base_cap_w 6.0
set base_cap_nb_w 3.3
set hold_cap 6.0
set lift_cap 4.0
set ref_cap 18.0
set res_width 2.0
set res_length 220.0
set res_segments 14
set res_pitch 3.0
set track_pitch 0.6

# Trim array first, as its own cell, with the base-cap slot sized here
set in_latch 1
source [file join [file dirname [file normalize [info script]]] twirlq_trim.tcl]
# the array's axis stays where the comparator halves expect it
set trim_dy [expr {74.7 - $array_axis}]
set trim_na_y [expr {($na_bus_y1 + $na_bus_y2) / 2.0 + $trim_dy}]
set trim_nb_y [expr {($nb_bus_y1 + $nb_bus_y2) / 2.0 + $trim_dy}]
set trim_top [expr {$na_bus_y2 + $trim_dy}]
set trim_nb_bottom [expr {$nb_bus_y1 + $trim_dy}]
set trim_array_y [expr {$array_axis + $trim_dy}]
set trim_dx [expr {-$bus_x1}]
set trim_right [expr {$bus_x2 + 3.0 + $trim_dx}]
set trim_row_x2 [expr {$row_x2 + $trim_dx}]
set slot_x [expr {$centre_x + $trim_dx}]
set trim_spine_x [expr {$spine_x + $trim_dx}]
set trim_clk_x [expr {$trim_spine_x + 8.0}]
set trim_vss_y [expr {$vss_y + $trim_dy}]
set trim_vdd_y [expr {$vdd_y + $trim_dy}]
set axis_y [expr {($trim_na_y + $trim_nb_y) / 2.0}]
set bus_d [expr {($trim_na_y - $trim_nb_y) / 2.0}]
unset -nocomplain row_x1 row_x2 spine_x rows

cellname create twirlq_latch
load twirlq_latch
snap internal
set vias {}
foreach name {tracks reach strip} {
    array unset $name
    array set $name {}
}

getcell twirlq_trim child 0 0 parent ${trim_dx}um ${trim_dy}um
identify XTRIM

# The comparator is drawn once for each half, mirrored about a horizontal axis
# level with the middle of the trim array: na, xa, qs and q above, nb, xb, vs
# and vref below. In the procedures below d is the distance from the axis and
# side is 1 for the upper half, -1 for the lower.
set side 1
proc height {d} {return [expr {$::axis_y + $::side * $d}]}

proc half_rect {layer x1 d1 x2 d2} {
    set y1 [height $d1]
    set y2 [height $d2]
    rect $layer $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}

# Names of the lower half
set lower_names {
    na nb nb na xa xb xb xa ya yb yb ya bitb BIT BIT bitb set1 reset1 qs vs q vref
    XMN1 XMN2 XMN3 XMN4 XMP3 XMP4 XMP5 XMP6 XMP7 XMP8 XMA1 XMB1 XPA1 XPB1
    XMS1 XMR1 XMS2 XMR2 XPS1 XPR1 XPS2 XPR2 XTN1 XTN2 XTP1 XTP2 XTP3 XTP4
    XCS1 XCS2 XCB1 XCB2 XMP9 XDP9
}
proc mirror {name} {
    if {$::side > 0} {return $name}
    if {[dict exists $::lower_names $name]} {return [dict get $::lower_names $name]}
    if {[regexp {^XD[NRTSP]} $name]} {return ${name}b}
    return $name
}

# MOS with its gate contact toward the axis (in) or away from it (out),
# the gate pin at distance gate_d
proc half_mos {type name x gate_d w l toward {flip 0}} {
    set name [mirror $name]
    set top [expr {($toward eq "out") == ($::side > 0)}]
    set def [device sg13_lv_$type $name $x 0 w $w l $l nf 1 topc $top botc [expr {!$top}] \
        viasrc 0 viadrn 0 viagate 0]
    set dy [expr {[height $gate_d] - [lindex [pin $name G] 1]}]
    select cell $name
    delete
    getcell $def child 0 0 parent ${x}um ${dy}um
    identify $name
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

proc half_track {chan net d} {track $chan$::side [mirror $net] [height $d]}

# Source or drain stub to a track of this half
proc pin_track {inst p chan net} {stub [mirror $inst] $p $chan$::side [mirror $net]}

# Gate pin down or up to a landing with a via stack to Metal3
proc gate_landing {inst d {top m3}} {
    lassign [pin [mirror $inst] G] x y
    set y2 [height $d]
    rect m1 [expr {$x - 0.1}] [expr {min($y, $y2)}] [expr {$x + 0.1}] [expr {max($y, $y2)}]
    stack $x $y2 m1 $top
    return $x
}

# Via stack between two metals at a point
proc stack {x y from to} {
    set layers {m1 m2 m3 m4 m5}
    set i1 [lsearch $layers $from]
    set i2 [lsearch $layers $to]
    for {set i $i1} {$i <= $i2} {incr i} {
        pad [lindex $layers $i] $x $y [expr {$i >= 1 ? 0.4 : 0.3}]
        if {$i < $i2} {via via[expr {$i + 1}] $x $y}
    }
}

# Gate pin to a Metal2 gate track of this half
proc gate_track {inst chan net} {stub [mirror $inst] G $chan$::side [mirror $net]}

# Gate tied to the tap strip at distance d
proc gate_tie {inst d} {
    lassign [pin [mirror $inst] G] x y
    set y2 [height $d]
    rect m1 [expr {$x - 0.1}] [expr {min($y, $y2)}] [expr {$x + 0.1}] [expr {max($y, $y2)}]
}

# Via from a source or drain column to Metal2 at distance d
proc column_via {inst p d {top m2}} {
    lassign [pin [mirror $inst] $p] x
    stack $x [height $d] m1 $top
    return $x
}

proc vertical {layer x d1 d2 {hw 0.15}} {
    half_rect $layer [expr {$x - $hw}] $d1 [expr {$x + $hw}] $d2
}

proc horizontal {layer x1 x2 d {hw 0.15}} {
    half_rect $layer $x1 [expr {$d - $hw}] $x2 [expr {$d + $hw}]
}

# Three Metal2 to Metal3 vias onto a 2 um supply spine at x
proc spine_vias {x y} {
    foreach dx {0.4 1.0 1.6} {via via2 [expr {$x + $dx}] $y}
}

# A supply track run onto its spine
proc to_spine {chan net x} {
    reach $chan $net $x
    reach $chan $net [expr {$x + 2.0}]
    spine_vias $x $::tracks($chan,$net)
}

# Tap strip of this half
proc half_tap {kind x1 x2 d} {tap_strip $kind $x1 $x2 [height $d]}

# Via arrays between Metal3 and Metal5 on a square
proc via_block {types x y n} {
    foreach type $types {
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j < $n} {incr j} {
                via $type [expr {$x + ($i - ($n - 1) / 2.0) * 0.5}] [expr {$y + ($j - ($n - 1) / 2.0) * 0.5}]
            }
        }
    }
}

# TopMetal1 down to Metal4 on a Metal5 island
proc top_stack {x y} {
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect m4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    via via5 $x $y 0.62
    via_block via4 $x $y 2
}

# Columns, left to right
set vss_x [expr {$trim_right + 2.0}]
set vdd_x [expr {$vss_x + 2.6}]
set bias_x0 [expr {$vdd_x + 5.4}]
set bias_pitch 2.24
set clkb_x [expr {$bias_x0 + 9 * $bias_pitch + 1.4}]
set clk_x [expr {$clkb_x - 6.6}]
set tailb_x [expr {$clkb_x + 1.0}]
set clki_x [expr {$clkb_x + 1.6}]
set switch_x [expr {$clki_x + 0.9}]
set pair_pitch 1.74
set dummy_left_x [expr {$switch_x + 0.435 + 0.5 + 0.62}]
set pair_x [expr {$dummy_left_x + $pair_pitch}]
set dummy_right_x [expr {$pair_x + $pair_pitch}]
set tail_x [expr {$dummy_left_x + 0.87}]
set col_pitch 1.5
set col_x0 [expr {$dummy_right_x + 0.62 + 0.5 + 1.0}]
foreach c {A0 A B C D E F} {
    set col($c) [expr {$col_x0 + [lsearch {A0 A B C D E F} $c] * $col_pitch}]
}
set bit_x [expr {$col(F) + 1.4}]
set right_vss_x [expr {$bit_x + 2.0}]
set right_vdd_x [expr {$right_vss_x + 2.6}]
set cross 0.7

# Heights from the axis
set gate_in 1.2
set land_in 0.75
set mid_tracks {VSS na xa ya bitb VDD tail}
set mid_d0 4.1
set pmos_gate 10.2
set pmos_land 10.65
set clki_d 11.25
set vdd_tap 12.3
set bridge_d 7.5

set switch_tap 13.3
set switch_land 14.0
set switch_gate 14.45
set switch_tracks {VSS q qs VDD}
set switch_d0 17.4
set switch_pgate 24.8
set clk_d 25.25
set clki_d2 26.25
set clkb_d 23.7
set buffer_vss_d 23.1
set buffer_vdd_d 24.4
set switch_vdd_tap 27.2

set cap_x [expr {$clkb_x - 3.0}]
set cs_d [expr {$switch_tap + 0.5 + $hold_cap / 2.0 + 0.6}]
set link_d [expr {$cs_d + $hold_cap / 2.0 + 2.5}]
set cb_d [expr {$link_d + 2.5 + $lift_cap / 2.0}]
set hold_stack_x [expr {$clki_x + 0.9}]
# CLK comes over from the trim at the level of the lower row's CLK track
set clk_link_d [expr {-$clk_d}]

# Tail switch centred on the axis, gate contacts at both ends
set def [device sg13_lv_nmos XMTS $switch_x $axis_y w 16 l 0.13 nf 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0]
select cell XMTS
sideways
select clear
set switch_gate_d 8.9

# Both halves
foreach side {1 -1} {

    # Comparator rows
    half_mos nmos XDN1 $dummy_left_x $gate_in 10 0.5 in
    half_mos nmos XMN1 $pair_x $gate_in 10 0.5 in 1
    half_mos nmos XDN2 $dummy_right_x $gate_in 10 0.5 in
    set nrow {A XDR1 2 0.25 0 B XMN3 2 0.25 0 C XDR2 2 0.25 0 D XMA1 1 0.13 0 E XMS1 1 0.13 1 F XMS2 1 0.13 1}
    set prow {A XMP7 1 0.13 0 B XMP3 2 0.13 0 C XMP5 1 0.13 0 D XPA1 2 0.13 0 E XPS1 2 0.13 1 F XPS2 2 0.13 1}
    foreach {c name w l flip} $nrow {half_mos nmos $name $col($c) $gate_in $w $l in $flip}
    foreach {c name w l flip} $prow {half_mos pmos $name $col($c) $pmos_gate $w $l out $flip}
    if {$side > 0} {
        half_mos pmos XMP9 $col(A0) $pmos_gate 0.5 0.13 out
    } else {
        half_mos pmos XDP9 $col(A0) $pmos_gate 0.5 0.13 out
    }
    set k 0
    foreach net $mid_tracks {
        half_track mid $net [expr {$mid_d0 + $k * $track_pitch}]
        incr k
    }
    half_track out clki $clki_d

    # dummies
    foreach name {XDR1 XDR2} {
        pin_track $name D mid VSS
        pin_track $name S mid VSS
        gate_tie $name 0
    }

    # regeneration and precharge
    pin_track XMN3 D mid xa
    pin_track XMN3 S mid na
    pin_track XMP3 D mid xa
    pin_track XMP3 S mid VDD
    pin_track XMP5 D mid xa
    pin_track XMP5 S mid VDD
    pin_track XMP7 D mid na
    pin_track XMP7 S mid VDD
    gate_track XMP5 out clki
    gate_track XMP7 out clki
    if {$side > 0} {
        pin_track XMP9 D mid tail
        pin_track XMP9 S mid VDD
        gate_track XMP9 out clki
    } else {
        gate_tie XDP9 $vdd_tap
        pin_track XDP9 D mid VDD
        pin_track XDP9 S mid VDD
    }

    # load inverter and NOR
    pin_track XMA1 D mid ya
    pin_track XMA1 S mid VSS
    pin_track XPA1 D mid ya
    pin_track XPA1 S mid VDD
    pin_track XMS1 D mid bitb
    pin_track XMS1 S mid VSS
    pin_track XMS2 D mid bitb
    pin_track XMS2 S mid VSS
    pin_track XPS2 D mid bitb
    pin_track XPS1 S mid VDD
    lassign [pin [mirror XPS1] D] x1 y1
    lassign [pin [mirror XPS2] S] x2 y2
    set yb [height $bridge_d]
    rect m1 [expr {$x1 - 0.1}] [expr {min($y1, $yb)}] [expr {$x1 + 0.1}] [expr {max($y1, $yb)}]
    rect m1 [expr {$x2 - 0.1}] [expr {min($y2, $yb)}] [expr {$x2 + 0.1}] [expr {max($y2, $yb)}]
    rect m1 [expr {$x1 - 0.1}] [expr {$yb - 0.1}] [expr {$x2 + 0.1}] [expr {$yb + 0.1}]

    # Gate columns in Metal3: xb on B, xa on D, ya on E, BIT on F. The nets
    # from the other half cross the axis beside B and F.
    foreach {c n1 n2 net} {B XMN3 XMP3 xb D XMA1 XPA1 xa E XMS1 XPS1 ya F XMS2 XPS2 BIT} {
        gate_landing $n1 $land_in
        gate_landing $n2 $pmos_land
        vertical m3 $col($c) $land_in $pmos_land
    }
    foreach {c net} {D xa E ya} {
        set k [lsearch $mid_tracks $net]
        set d [expr {$mid_d0 + $k * $track_pitch}]
        stack $col($c) [height $d] m2 m3
        reach mid$side [mirror $net] $col($c)
    }
    # own xa and bitb across the axis, beside B and F; the upper half's on the left
    foreach {c net} {B xa F bitb} {
        set x [expr {$col($c) - $side * $cross}]
        set k [lsearch $mid_tracks $net]
        set d [expr {$mid_d0 + $k * $track_pitch}]
        stack $x [height $d] m2 m3
        reach mid$side [mirror $net] $x
        vertical m3 $x $d [expr {-$land_in}]
        stack $x [height [expr {-$land_in}]] m2 m3
        half_rect m2 [expr {min($x, $col($c)) - 0.15}] [expr {-$land_in - 0.15}] [expr {max($x, $col($c)) + 0.15}] [expr {-$land_in + 0.15}]
    }

    # Input pair: sources to the tail, gates to the held nodes, dummies tied
    set na_x [expr {$pair_x + 0.44 + 0.5}]
    lassign [pin [mirror XMN1] S] x
    pad m1 $x [height 2.0]
    via via1 $x [height 2.0]
    half_rect m2 [expr {$tail_x - 0.15}] 1.85 [expr {$x + 0.15}] 2.15
    vertical m2 $tail_x 0 2.15
    set x [column_via XMN1 D [expr {$mid_d0 + $track_pitch}]]
    reach mid$side [mirror na] $x
    half_rect m2 [expr {$x - 0.2}] [expr {$mid_d0 + $track_pitch - 0.2}] [expr {$na_x + 0.2}] [expr {$mid_d0 + $track_pitch + 0.2}]
    set qs_col [gate_landing XMN1 $land_in]
    vertical m3 $qs_col $land_in [expr {$switch_d0 + 2 * $track_pitch}]
    foreach name {XDN1 XDN2} {
        foreach p {D S} {column_via $name $p 3.0 m3}
        set x [gate_landing $name $land_in]
        half_rect m3 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] 3.2
    }

    # na from the trim bus down to its track
    stack $na_x [height $bus_d] m4 m5
    via via5 $na_x [height $bus_d] 0.62
    half_rect m5 [expr {$na_x - 0.6}] [expr {$bus_d - 0.6}] [expr {$na_x + 0.6}] [expr {$bus_d + 0.6}]
    half_rect m6 [expr {$trim_right - 0.5}] [expr {$bus_d - 0.82}] [expr {$na_x + 0.82}] [expr {$bus_d + 0.82}]
    vertical m4 $na_x [expr {$mid_d0 + $track_pitch}] $bus_d 0.2
    stack $na_x [height [expr {$mid_d0 + $track_pitch}]] m2 m4
    reach mid$side [mirror na] $na_x

    # Tail switch drain and the XMP9 tail track
    if {$side > 0} {
        lassign [pin XMTS D] x
        reach mid1 tail $x
        pad m1 $x [height 7.7]
        via via1 $x [height 7.7]
    }

    # Block taps and wells
    set block_x1 [expr {$col(A0) - 0.8}]
    set block_x2 [expr {$col(F) + 0.8}]
    half_tap n [expr {$col(A0) - 0.3}] $block_x2 $vdd_tap
    half_rect nwell [expr {$col(A0) - 0.65}] 7.45 [expr {$block_x2 + 0.4}] [expr {$vdd_tap + 0.55}]
    half_tap p $block_x1 $block_x2 0

    # Bias rows: XMNB among its copies on top, a dummy in its place below
    if {$side > 0} {
        set names {XDB1 XMNT0 XMNT1 XMNT2 XMNT3 XMNB XMNT4 XMNT5 XMNT6 XDB2}
    } else {
        set names {XDB3 XMNT7 XMNT8 XMNT9 XMNT10 XDB5 XMNT11 XMNT12 XMNT13 XDB4}
    }
    set k 0
    foreach name $names {
        set x [expr {$bias_x0 + $k * $bias_pitch}]
        # the narrower reference sets the 1:28 tail ratio
        set width [expr {$name eq "XMNB" ? 1.0 : 2}]
        half_mos nmos $name $x $gate_in $width 1 in
        set bias_dev_x($name) $x
        incr k
    }
    half_track bias VSS $mid_d0
    half_track bias tailb [expr {$mid_d0 + $track_pitch}]
    half_track bias nbias [expr {$mid_d0 + 2 * $track_pitch}]
    half_track gate nbias $land_in
    foreach name $names {
        if {[string match XDB* $name]} {
            stub $name D bias$side VSS
            stub $name S bias$side VSS
            gate_tie $name 0
        } elseif {$name eq "XMNB"} {
            stub $name D bias$side nbias
            stub $name S bias$side VSS
            stub $name G gate$side nbias
        } else {
            stub $name D bias$side tailb
            stub $name S bias$side VSS
            stub $name G gate$side nbias
        }
    }
    reach bias$side tailb $tailb_x
    stack $tailb_x [height [expr {$mid_d0 + $track_pitch}]] m2 m3
    to_spine bias$side VSS $vss_x

    # Track-and-hold rows
    set switch_nmos {XDT1 XTN1 XDT2}
    set switch_nmos_x [list [expr {$clkb_x + 0.5}] [expr {$clkb_x + 2.0}] [expr {$clkb_x + 3.5}]]
    foreach name $switch_nmos x $switch_nmos_x {half_mos nmos $name $x $switch_gate 2 0.13 in}
    set switch_pmos {XDS1 XTP1 XTP3 XDS2}
    set switch_pmos_x [list [expr {$clkb_x - 1.0}] [expr {$clkb_x + 0.5}] [expr {$clkb_x + 2.0}] [expr {$clkb_x + 3.5}]]
    foreach name $switch_pmos x $switch_pmos_x w {4.5 4.5 1.5 4.5} {half_mos pmos $name $x $switch_pgate $w 0.13 out}
    set k 0
    foreach net $switch_tracks {
        half_track th $net [expr {$switch_d0 + $k * $track_pitch}]
        incr k
    }
    half_track thg clkb $switch_land
    half_track thp CLK $clk_d
    half_track thp clki $clki_d2
    foreach name {XDT1 XDT2} {
        pin_track $name D th VSS
        pin_track $name S th VSS
        gate_tie $name $switch_tap
    }
    foreach name {XDS1 XDS2} {
        pin_track $name D th VDD
        pin_track $name S th VDD
        gate_tie $name $switch_vdd_tap
    }
    foreach name {XTN1 XTP1 XTP3} {
        pin_track $name D th q
        pin_track $name S th qs
    }
    gate_track XTN1 thg clkb
    gate_track XTP1 thp CLK
    gate_track XTP3 thp clki
    reach th$side [mirror qs] $qs_col
    stack $qs_col [height [expr {$switch_d0 + 2 * $track_pitch}]] m2 m3
    half_tap p [expr {$clkb_x - 0.4}] [expr {$clkb_x + 4.3}] $switch_tap
    half_tap n [expr {$clkb_x - 1.8}] [expr {$clkb_x + 4.3}] $switch_vdd_tap
    half_rect nwell [expr {$clkb_x - 2.2}] [expr {$switch_d0 + 3 * $track_pitch + 0.3}] [expr {$clkb_x + 4.7}] [expr {$switch_vdd_tap + 0.55}]

    # clkb and clki gate tracks reach their verticals
    reach thg$side clkb $clkb_x
    stack $clkb_x [height $switch_land] m2 m3
    reach thp$side clki $clki_x
    stack $clki_x [height $clki_d2] m2 m3
    reach thp$side CLK $clk_x
    stack $clk_x [height $clk_d] m2 m3
    reach out$side clki $clki_x
    stack $clki_x [height $clki_d] m2 m3
    set xg [lindex [pin XMTS G] 0]
    horizontal m2 $clki_x $xg $switch_gate_d
    stack $xg [height $switch_gate_d] m1 m2
    stack $clki_x [height $switch_gate_d] m2 m3
    half_rect m1 [expr {$xg - 0.1}] [expr {$switch_gate_d - 0.7}] [expr {$xg + 0.1}] $switch_gate_d
}

# Dummies of the pair: XDN2 to the axis tap, XDN1 over a Metal4 link
set side 1
half_rect m2 [expr {$dummy_right_x - 0.6}] -0.2 [expr {$col(A0) - 0.8}] 0.2
via via2 $dummy_right_x $axis_y
foreach x [list $dummy_left_x $dummy_right_x] {
    stack $x $axis_y m3 m4
}
horizontal m4 $dummy_left_x $dummy_right_x 0 0.2

# Tail: switch drain to the pair, switch source to the mirror copies
lassign [pin XMTS D] xd
lassign [pin XMTS S] xs
foreach x [list $xd $xs] {
    pad m1 $x $axis_y
    via via1 $x $axis_y
    vertical m2 $x -0.25 0.25
}
horizontal m2 $xd $tail_x 0
horizontal m2 $tailb_x $xs 0
stack $tailb_x $axis_y m2 m3
vertical m3 $tailb_x -4.7 4.7
vertical m3 $clkb_x [expr {-$switch_land}] $clkb_d
vertical m3 $clki_x [expr {-$cb_d}] $cb_d
half_tap p [expr {$bias_x0 - 1.0}] [expr {$clkb_x - 0.6}] 0
half_rect m2 $vss_x -0.2 [expr {$bias_x0 - 1.0}] 0.2
spine_vias $vss_x $axis_y

# nbias joins the two gate tracks and the diode's drain
set diode_x $bias_dev_x(XMNB)
vertical m3 $diode_x [expr {-$land_in}] [expr {$mid_d0 + 2 * $track_pitch}]
foreach d [list [expr {-$land_in}] $land_in [expr {$mid_d0 + 2 * $track_pitch}]] {
    stack $diode_x [height $d] m2 m3
}
reach gate-1 nbias $diode_x
reach gate1 nbias $diode_x
reach bias1 nbias $diode_x

# Bias PMOS above the top bias row
set bias_pmos_x [expr {$bias_x0}]
half_mos pmos XMPB $bias_pmos_x 8.69 2 1 out
half_track bias VDD [expr {$mid_d0 + 3 * $track_pitch}]
pin_track XMPB D bias nbias
pin_track XMPB S bias VDD
to_spine bias1 VDD $vdd_x
set ibq_d 15.0
gate_landing XMPB 9.15 m4
vertical m4 $bias_pmos_x 9.15 $ibq_d 0.2
half_tap n [expr {$bias_pmos_x - 1.2}] [expr {$bias_pmos_x + 1.2}] 9.9
half_rect m2 $vdd_x 9.7 [expr {$bias_pmos_x - 1.2}] 10.1
spine_vias $vdd_x [height 9.9]
half_rect nwell [expr {$bias_pmos_x - 1.6}] 5.9 [expr {$bias_pmos_x + 1.6}] 10.45

# Clock buffer above the top bias rows, gates toward the axis
set buffer_gate 14.45
set buffer_x0 [expr {$clkb_x - 15.6}]
set buffer {XMK1 nmos 1.5 0 XMK2 nmos 4 2.0 XPK2 pmos 8 4.5 XPK1 pmos 3 6.5}
foreach {name type w dx} $buffer {
    half_mos $type $name [expr {$buffer_x0 + $dx}] $buffer_gate $w 0.13 in
}
half_track buf VSS $buffer_vss_d
half_track buf clkb $clkb_d
half_track buf VDD $buffer_vdd_d
track thp1 CLK [height $clk_d]
stub XMK2 D thp1 clki
stub XMK2 S buf1 VSS
stub XMK1 D buf1 clkb
stub XMK1 S buf1 VSS
stub XPK1 D buf1 clkb
stub XPK1 S buf1 VDD
stub XPK2 D thp1 clki
stub XPK2 S buf1 VDD
foreach {name net d} [list XMK2 clkb $clkb_d XMK1 CLK $clk_d XPK1 CLK $clk_d XPK2 clkb $clkb_d] {
    set x [gate_landing $name $switch_land]
    vertical m3 $x $switch_land $d
    stack $x [height $d] m2 m3
    if {$net eq "clkb"} {reach buf1 clkb $x} else {reach thp1 CLK $x}
}
reach buf1 clkb $clkb_x
stack $clkb_x [height $clkb_d] m2 m3
foreach {net x} [list VSS $vss_x VDD $vdd_x] {
    to_spine buf1 $net $x
}
half_rect nwell [expr {$buffer_x0 + 3.3}] 13.9 [expr {$buffer_x0 + 7.4}] [expr {$switch_vdd_tap + 0.55}]
half_rect nwell [expr {$buffer_x0 + 3.3}] [expr {$switch_vdd_tap - 0.6}] [expr {$clkb_x - 2.2}] [expr {$switch_vdd_tap + 0.55}]
half_tap n [expr {$buffer_x0 + 3.7}] [expr {$clkb_x - 1.8}] $switch_vdd_tap
vertical m3 $clk_x [expr {$clk_link_d}] $clk_d
half_tap p [expr {$buffer_x0 - 1.0}] [expr {$buffer_x0 + 2.8}] $switch_tap

# Hold and lift caps over the track-and-hold rows
foreach side {1 -1} {
    set cs [mirror XCS1]
    set cb [mirror XCB1]
    device cap_cmim $cs $cap_x [height $cs_d] w $hold_cap l $hold_cap
    device cap_cmim $cb $cap_x [height $cb_d] w $lift_cap l $lift_cap
    set cs_half [expr {$hold_cap / 2.0 + 0.6}]
    set cb_half [expr {$lift_cap / 2.0 + 0.6}]
    # hold cap ground plate down to the tap strip
    half_rect m5 [expr {$cap_x - $cs_half}] [expr {$switch_tap - 0.3}] [expr {$cap_x - $cs_half + 1.2}] [expr {$cs_d - $cs_half}]
    set ground_x [expr {$cap_x - $cs_half + 0.6}]
    stack $ground_x [height $switch_tap] m2 m5
    # held node: top plate up to the lift cap's bottom plate, then down to its track
    half_rect m6 [expr {$cap_x - 0.82}] $cs_d [expr {$cap_x + 0.82}] [expr {$link_d + 0.7}]
    via via5 $cap_x [height $link_d] 0.62
    half_rect m5 [expr {$cap_x - $cb_half}] [expr {$link_d - 0.7}] [expr {$cap_x + $cb_half}] [expr {$cb_d - $cb_half}]
    half_rect m5 [expr {$cap_x - 0.5}] [expr {$link_d - 0.5}] [expr {$hold_stack_x + 0.3}] [expr {$link_d + 0.5}]
    set qs_d [expr {$switch_d0 + 2 * $track_pitch}]
    vertical m5 $hold_stack_x $qs_d $link_d 0.3
    stack $hold_stack_x [height $qs_d] m2 m5
    reach th$side [mirror qs] $hold_stack_x
    # lift cap top plate over to the clki vertical
    half_rect m6 $cap_x [expr {$cb_d - 0.82}] [expr {$clki_x + 0.82}] [expr {$cb_d + 0.82}]
    top_stack $clki_x [height $cb_d]
    stack $clki_x [height $cb_d] m3 m4
}

# Supplies of the mirrored rows: left spines for the bias, buffer and
# track-and-hold rows, right spines for the comparator block
foreach side {1 -1} {
    foreach {chan net spine} [list th$side VSS $vss_x th$side VDD $vdd_x] {
        to_spine $chan $net $spine
    }
    foreach {d spine} [list $switch_tap $vss_x $switch_vdd_tap $vdd_x] {
        half_rect m2 $spine [expr {$d - 0.2}] [expr {$clkb_x - 0.4}] [expr {$d + 0.2}]
        spine_vias $spine [height $d]
    }
    foreach {net spine} [list VSS $right_vss_x VDD $right_vdd_x] {
        to_spine mid$side $net $spine
    }
    half_rect m2 [expr {$col(F) + 0.8}] [expr {$vdd_tap - 0.2}] [expr {$right_vdd_x + 2.0}] [expr {$vdd_tap + 0.2}]
    spine_vias $right_vdd_x [height $vdd_tap]
}
set side 1
half_rect m2 [expr {$col(F) + 0.8}] -0.2 [expr {$right_vss_x + 2.0}] 0.2
spine_vias $right_vss_x $axis_y

# BIT from its track down to the bottom edge
set side -1
set bit_y $tracks(mid-1,BIT)
reach mid-1 BIT $bit_x
stack $bit_x $bit_y m2 m3
rect m3 [expr {$bit_x - 0.15}] 0 [expr {$bit_x + 0.15}] $bit_y
set side 1

# VREF divider under the lower half: segments interleaved T B B T, a dummy at each end
set res_chan_y 0.9
set res_bottom [expr {$res_chan_y + 5 * $track_pitch + 0.4}]
set seg_length [expr {$res_length / $res_segments}]
set res_x0 2.0
set res_pattern {D}
for {set i 0} {$i < $res_segments / 2} {incr i} {lappend res_pattern T B B T}
lappend res_pattern D
set i 0
foreach kind $res_pattern {
    set name XR$kind$i
    set x [expr {$res_x0 + $i * $res_pitch + $res_width / 2.0}]
    set def [device rhigh $name $x 0 w $res_width l $seg_length bar 0 guard 0 vias 0]
    select cell $name
    set dy [expr {$res_bottom - [lindex [box values] 1]}]
    delete
    getcell $def child 0 0 parent ${x}um ${dy}um
    identify $name
    lappend seg($kind) $name
    incr i
}
set res_top [expr {[lindex [pin XRD0 R1] 1] + 0.5}]
foreach {net k} {linkT 0 linkB 1 VDD 2 vref 3 VSS 4} {
    track rb $net [expr {$res_chan_y + $k * $track_pitch}]
}
foreach {net k} {linkT 0 linkB 1 VSS 2} {
    track rt $net [expr {$res_top + $k * $track_pitch}]
}
proc res_link {chan a pa b pb net} {
    stub $a $pa $chan $net
    stub $b $pb $chan $net
    lassign [pin $a $pa] x1
    lassign [pin $b $pb] x2
    set y $::tracks($chan,$net)
    rect m2 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}
foreach kind {T B} chan_net {linkT linkB} {
    set chain $seg($kind)
    for {set j 0} {$j < [llength $chain] - 1} {incr j} {
        set a [lindex $chain $j]
        set b [lindex $chain [expr {$j + 1}]]
        if {$j % 2 == 0} {
            res_link rt $a R1 $b R1 $chan_net
        } else {
            res_link rb $a R2 $b R2 $chan_net
        }
    }
}
array unset reach rt,link*
array unset reach rb,link*
stub [lindex $seg(T) 0] R2 rb VDD
stub [lindex $seg(T) end] R2 rb vref
stub [lindex $seg(B) 0] R2 rb vref
stub [lindex $seg(B) end] R2 rb VSS
foreach name $seg(D) {
    stub $name R1 rt VSS
    stub $name R2 rb VSS
}
foreach {chan net spine} [list rb VDD $vdd_x rb VSS $vss_x rt VSS $vss_x] {
    to_spine $chan $net $spine
}

# vref up to the lower track-and-hold row, beside the divider's reference cap
set vref_x [expr {$cap_x - 6.5}]
set side -1
set vref_d [expr {$switch_d0 + $track_pitch}]
reach rb vref $vref_x
stack $vref_x $tracks(rb,vref) m2 m3
rect m3 [expr {$vref_x - 0.15}] $tracks(rb,vref) [expr {$vref_x + 0.15}] [height $vref_d]
stack $vref_x [height $vref_d] m3 m4
horizontal m4 $vref_x [expr {$clkb_x + 0.8}] $vref_d 0.2
set q_x [expr {$clkb_x + 0.8}]
stack $q_x [height $vref_d] m2 m4
reach th-1 vref $q_x
set side 1
stack $q_x [height $vref_d] m2 m4
reach th1 q $q_x
# q enters well above ibq, so that its edges do not reach the tail bias
set q_y [height 21.5]
rect m4 0.3 [expr {$q_y - 0.2}] $q_x [expr {$q_y + 0.2}]
rect m4 [expr {$q_x - 0.2}] [height $vref_d] [expr {$q_x + 0.2}] $q_y

# Reference cap between the divider and the lower half, grounded on the right spine
set xcr_half [expr {$ref_cap / 2.0 + 0.6}]
set xcr_x [expr {$vref_x + 3.0 + $xcr_half}]
set xcr_y [expr {$res_top + 3 * $track_pitch + 1.0 + $xcr_half}]
device cap_cmim XCR $xcr_x $xcr_y w $ref_cap l $ref_cap
set ground_x [expr {$xcr_x + $xcr_half - 0.8}]
via_block via4 $ground_x $xcr_y 2
rect m4 [expr {$ground_x - 0.5}] [expr {$xcr_y - 0.5}] [expr {$right_vss_x + 2.0}] [expr {$xcr_y + 0.5}]
via_block via3 [expr {$right_vss_x + 1.0}] $xcr_y 2
set vref_stack_y [expr {$xcr_y}]
rect m6 $vref_x [expr {$vref_stack_y - 0.82}] $xcr_x [expr {$vref_stack_y + 0.82}]
top_stack $vref_x $vref_stack_y
stack $vref_x $vref_stack_y m3 m4

# Supply bars under the divider join the left and right spines
rect m4 $vss_x 2.0 [expr {$right_vss_x + 2.0}] 3.0
rect m4 $vdd_x 3.6 [expr {$right_vdd_x + 2.0}] 4.6
foreach x [list $vss_x $right_vss_x] {via_block via3 [expr {$x + 1.0}] 2.5 2}
foreach x [list $vdd_x $right_vdd_x] {via_block via3 [expr {$x + 1.0}] 4.1 2}
set top_y [height [expr {$cb_d + 2.5}]]
rect m3 $vss_x 0 [expr {$vss_x + 2.0}] $top_y
rect m3 $vdd_x 0 [expr {$vdd_x + 2.0}] $top_y
rect m3 $right_vss_x 2.0 [expr {$right_vss_x + 2.0}] [height 12.5]
rect m3 $right_vdd_x 3.6 [expr {$right_vdd_x + 2.0}] [height 12.5]
set side -1
rect m3 $right_vss_x [height 12.5] [expr {$right_vss_x + 2.0}] 3.0
rect m3 $right_vdd_x [height 12.5] [expr {$right_vdd_x + 2.0}] 4.6
set side 1
rect m2 $trim_row_x2 [expr {$trim_vss_y - 0.2}] [expr {$vss_x + 2.0}] [expr {$trim_vss_y + 0.2}]
rect m2 $trim_row_x2 [expr {$trim_vdd_y - 0.2}] [expr {$vdd_x + 2.0}] [expr {$trim_vdd_y + 0.2}]
spine_vias $vss_x $trim_vss_y
spine_vias $vdd_x $trim_vdd_y

# Base caps in the trim array's central slot
set base_plate [expr {$base_cap / 2.0 + 0.6}]
set xca_y [expr {$trim_array_y + $base_plate + 0.1}]
set xcb_y [expr {$trim_array_y - $base_plate - 0.1}]
device cap_cmim XCA $slot_x $xca_y w $base_cap_w l $base_cap
device cap_cmim XCB $slot_x $xcb_y w $base_cap_nb_w l $base_cap
set base_plate_nb_w [expr {$base_cap_nb_w / 2.0 + 0.6}]
rect m5 [expr {$slot_x - $base_plate_nb_w}] [expr {$xcb_y + $base_plate}] [expr {$slot_x + $base_plate_nb_w}] [expr {$xca_y - $base_plate}]
rect m6 [expr {$slot_x - 1.0}] $xca_y [expr {$slot_x + 1.0}] $trim_top
rect m6 [expr {$slot_x - 1.0}] $trim_nb_bottom [expr {$slot_x + 1.0}] $xcb_y
set base_gnd_x [expr {$slot_x - $base_plate_nb_w + 0.2}]
via via4 $base_gnd_x $xcb_y
rect m4 [expr {$base_gnd_x - 0.2}] [expr {$trim_vss_y - 0.2}] [expr {$base_gnd_x + 0.2}] [expr {$xcb_y + 0.2}]
pad m3 $base_gnd_x $trim_vss_y 0.4
via via3 $base_gnd_x $trim_vss_y
via via2 $base_gnd_x $trim_vss_y

# Trim ports down past the divider; CLK over to its own column in Metal5
foreach k {0 1 2 3 8} {
    set x [expr {$trim_spine_x + $k}]
    rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$trim_dy + 0.3}]
}
set y [height $clk_link_d]
stack $trim_clk_x $y m3 m5
stack $clk_x $y m3 m5
rect m5 [expr {$trim_clk_x - 0.2}] [expr {$y - 0.2}] [expr {$clk_x + 0.2}] [expr {$y + 0.2}]

draw_tracks

# Ports: q and ibq on the left edge, the rest on the bottom edge
set ibq_y [height $ibq_d]
rect m4 0.3 [expr {$ibq_y - 0.2}] $bias_pmos_x [expr {$ibq_y + 0.2}]
foreach {net y} [list q $q_y ibq $ibq_y] {
    port_label $net m3 0 [expr {$y - 0.25}] 1.0 [expr {$y + 0.25}]
    pad m4 0.5 $y 0.4
    via via3 0.5 $y
}
port_label BIT m3 [expr {$bit_x - 0.15}] 0 [expr {$bit_x + 0.15}] 0.5
foreach k {0 1 2 3} {
    set x [expr {$trim_spine_x + $k}]
    port_label TRIM$k m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
}
port_label CLK m3 [expr {$trim_clk_x - 0.25}] 0 [expr {$trim_clk_x + 0.25}] 0.5
port_label VSS m3 $vss_x 0 [expr {$vss_x + 2.0}] 2.0
port_label VDD m3 $vdd_x 0 [expr {$vdd_x + 2.0}] 2.0

draw_vias

select top cell
puts "twirlq_latch bbox [box values]"
writeall force
gds write twirlq_latch
quit -noprompt
