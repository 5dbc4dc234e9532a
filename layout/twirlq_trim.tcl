# twirlq_trim: 4-bit cap_cmim trim array of identical unit cells
# Run with the kit's magicrc (twirlq_latch.tcl sources it);
# writes twirlq_trim.mag and .gds.

# The latch sets the base caps' size before sourcing this script, and the
# central slot that holds XCA and XCB follows it.
if {![info exists base_cap]} {set base_cap 5.0}
if {![info exists base_cap_w]} {set base_cap_w $base_cap}

# Unit cell: the cap sits over its own switch, select and precharge devices.
# Offsets are from the cell's centre x and its row's VSS rail.
set unit_cap 1.55
set col_pitch 3.4
set gate_dx -0.2
set bot_dx -0.9
set n_gate_dy 1.57
set band_dy 2.2
set track_pitch 0.6
set p_gate_dy 7.6
set vdd_dy 9.2
set cap_dy 1.6
set row_pitch 10.8
set band_nets {TRIM0 TRIM1 TRIM2 TRIM3 trimb0 trimb1 trimb2 trimb3 CLK}

# Two rows of 16 cells around a central slot for the base caps. The latch
# keeps na and nb 11.55 um either side of the array's axis.
set row0_y 6.5
set array_axis [expr {$row0_y + $cap_dy + $row_pitch / 2.0}]
set bus_d 11.55
set slot_pitch [expr {$base_cap_w + 1.2 + 2.75 + 1.2}]
set spine_x 1.0
set col_x0 27.0
proc col_x {c} {
    set x [expr {$::col_x0 + $c * $::col_pitch}]
    if {$c >= 8} {set x [expr {$x + $::slot_pitch - $::col_pitch}]}
    return $x
}
proc row_y {r} {return [expr {$::row0_y + $r * $::row_pitch}]}
proc band_y {r net} {
    set y [expr {[row_y $r] + $::band_dy + [lsearch $::band_nets $net] * $::track_pitch}]
    if {$net eq "CLK"} {set y [expr {$y + 0.4}]}
    return $y
}

cellname rename (UNNAMED) twirlq_trim
load twirlq_trim
snap internal
set vias {}
array set tracks {}
array set reach {}

# Drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {type x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    lappend ::vias [list $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

proc pad {layer x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc device {type name x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type tmp_$name {*}$args
    set def [instance list celldef tmp_$name]
    select cell tmp_$name
    delete
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    return $def
}

proc pin {inst p} {
    findlabel $inst/$p
    set b [box values]
    return [list [lindex $b 0] [lindex $b 1]]
}

proc track {chan net y} {
    set ::tracks($chan,$net) $y
}

proc reach {chan net x} {
    lappend ::reach($chan,$net) $x
}

# Metal1 from a device pin to its net's Metal2 track in a channel
proc stub {inst p chan net} {
    lassign [pin $inst $p] x y
    set ty $::tracks($chan,$net)
    rect m1 [expr {$x - 0.1}] [expr {min($y, $ty)}] [expr {$x + 0.1}] [expr {max($y, $ty)}]
    if {[info exists ::strip($chan,$net)]} {
        return
    }
    pad m1 $x $ty
    via via1 $x $ty
    reach $chan $net $x
}

proc draw_tracks {} {
    foreach key [array names ::reach] {
        set xs $::reach($key)
        set y $::tracks($key)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}

proc draw_vias {} {
    foreach v $::vias {
        lassign $v type x1 y1 x2 y2
        rect $type $x1 $y1 $x2 $y2
    }
}

# Tap strip under a supply rail: Metal1 over the contacts, Metal2 on top
proc tap_strip {kind x1 x2 y} {
    if {$kind eq "n"} {
        set diff nsd
        set cont nsc
    } else {
        set diff psd
        set cont psc
    }
    rect $diff $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect m1 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.3} {set x [expr {$x + 1.0}]} {
        via via1 $x $y
    }
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}


# Via stack from from_layer up to to_layer, with landing pads
proc stack {x y from to} {
    set layers {m1 m2 m3 m4 m5}
    set i1 [lsearch $layers $from]
    set i2 [lsearch $layers $to]
    for {set i $i1} {$i <= $i2} {incr i} {
        if {$i < 4} {pad [lindex $layers $i] $x $y [expr {$i >= 1 ? 0.4 : 0.3}]}
        if {$i < $i2} {via via[expr {$i + 1}] $x $y}
    }
}

# MOS with its gate pin at (gx, gy); one generator call for each kind
proc cell_mos {type name gx gy w top} {
    set key $type,$w,$top
    if {![info exists ::mos_def($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$type probe_$name w $w l 0.13 nf 1 \
            topc $top botc [expr {1 - $top}] viasrc 0 viadrn 0 viagate 0
        set def [instance list celldef probe_$name]
        select cell probe_$name
        delete
        getcell $def child 0 0 parent 0 0
        identify probe_$name
        lassign [pin probe_$name G] x0 y0
        select cell probe_$name
        delete
        set ::mos_def($key) [list $def $x0 $y0]
    }
    lassign $::mos_def($key) def x0 y0
    box 0 0 0 0
    getcell $def child 0 0 parent [expr {$gx - $x0}]um [expr {$gy - $y0}]um
    identify $name
}

# Bottom plate down to (bx, vy), with Via4 under the cap's centre as in the
# old array. Magic's own deck flags MIM.i there; the kit's KLayout deck passes it.
proc plate_link {cx ry bx vy from} {
    set cy [expr {$ry + $::cap_dy}]
    stack $bx $vy $from m4
    rect m4 [expr {$bx - 0.2}] [expr {$vy - 0.2}] [expr {$cx + 0.2}] [expr {$vy + 0.2}]
    rect m4 [expr {$cx - 0.2}] [expr {$vy - 0.2}] [expr {$cx + 0.2}] [expr {$cy + 0.2}]
    via via4 $cx $cy
}

# Gate line to its band track
proc band_via {x r net} {
    set y [band_y $r $net]
    pad m1 $x $y
    via via1 $x $y
    pad m2 $x $y 0.4
    via via2 $x $y
}

# Switch drain down to the bottom-plate line
proc switch_drain {name bx vy} {
    lassign [pin $name D] x y
    rect m1 [expr {$x - 0.1}] $vy [expr {$x + 0.1}] $y
    pad m1 $x $vy
    via via1 $x $vy
    pad m2 $x $vy 0.4
    rect m2 [expr {$bx - 0.1}] [expr {$vy - 0.2}] $x [expr {$vy + 0.2}]
}

# One cell. A unit takes its select net, a dummy grounds its bottom plate, and
# an inverter drives out from sel with the same two devices as a unit's switch
# and select.
proc cell {kind name cx r sel {out {}}} {
    set ry [row_y $r]
    set g [expr {$cx + $::gate_dx}]
    set bx [expr {$cx + $::bot_dx}]
    set vy [expr {$ry + $::n_gate_dy - 0.37 - 0.55}]

    if {$kind ne "inverter"} {
        device cap_cmim XC$name $cx [expr {$ry + $::cap_dy}] w $::unit_cap l $::unit_cap wmin 1.14 lmin 1.14
    }
    if {$kind eq "dummy"} {
        plate_link $cx $ry $bx $vy m1
        rect m1 [expr {$bx - 0.1}] $ry [expr {$bx + 0.1}] $vy
        return
    }
    if {$kind eq "unit"} {
        set nmos XMS$name
        set psel XPS$name
    } else {
        set nmos XMI$name
        set psel XPI$name
    }

    # switch and select
    cell_mos sg13_lv_nmos $nmos $g [expr {$ry + $::n_gate_dy}] 0.3 1
    cell_mos sg13_lv_pmos $psel $g [expr {$ry + $::p_gate_dy}] 0.15 0
    lassign [pin $nmos S] x y
    rect m1 [expr {$x - 0.1}] $ry [expr {$x + 0.1}] $y
    lassign [pin $nmos G] x y1
    lassign [pin $psel G] x y2
    rect m1 [expr {$g - 0.1}] $y1 [expr {$g + 0.1}] $y2
    band_via $g $r $sel
    switch_drain $nmos $bx $vy
    lassign [pin $psel D] x y
    set uy [expr {$y + 0.55}]
    rect m1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $uy
    pad m1 $x $uy
    via via1 $x $uy
    pad m2 $x $uy 0.4
    rect m2 [expr {$bx - 0.1}] [expr {$uy - 0.2}] $x [expr {$uy + 0.2}]
    rect m2 [expr {$bx - 0.1}] [expr {$vy - 0.1}] [expr {$bx + 0.1}] [expr {$uy + 0.1}]

    if {$kind eq "inverter"} {
        lassign [pin $psel S] x y
        rect m1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ry + $::vdd_dy}]
        set y [band_y $r $out]
        pad m2 $bx $y 0.4
        via via2 $bx $y
        return
    }

    # bottom plate up to the cap
    plate_link $cx $ry $bx $vy m2

    # precharge, gate down to the CLK track
    set pre XPC$name
    cell_mos sg13_lv_pmos $pre [expr {$g + 1.3}] [expr {$ry + $::p_gate_dy}] 0.15 0
    lassign [pin $psel S] x1 y1
    lassign [pin $pre D] x2 y2
    rect m1 [expr {$x1 - 0.1}] $y1 [expr {$x1 + 0.1}] $uy
    rect m1 [expr {$x2 - 0.1}] $y2 [expr {$x2 + 0.1}] $uy
    rect m1 [expr {$x1 - 0.1}] [expr {$uy - 0.1}] [expr {$x2 + 0.1}] [expr {$uy + 0.1}]
    lassign [pin $pre S] x y
    rect m1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ry + $::vdd_dy}]
    lassign [pin $pre G] x y
    set ty [band_y $r CLK]
    rect m1 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] $y
    band_via $x $r CLK
    pad m3 $x $ty 0.4
    via via3 $x $ty
}

# Placement, point-symmetric about the array's centre. Columns 0, 3, 4, 7
# and their mirrors hold na units, the others nb units; the spare slot of
# each node holds a grounded dummy.
set rows {
    {a3_0 b3_0 b3_1 a3_1 a2_0 b2_0 b0_0 a1_0 ad   b1_0 b2_1 a2_1 a3_2 b3_2 b3_3 a3_3}
    {a3_4 b3_4 b3_5 a3_5 a2_2 b2_2 bd   a0_0 a1_1 b1_1 b2_3 a2_3 a3_6 b3_6 b3_7 a3_7}
}
set row_x1 [expr {$spine_x - 0.5}]

# CLK leaves the dense Metal3 band for Metal4 past the spines, which keeps the
# CLK pin's load close to the old array's
set clk_x [expr {$spine_x + 11.0}]
set row_x2 [expr {[col_x 15] + 1.8}]
set centre_x [expr {([col_x 7] + [col_x 8]) / 2.0}]
set bus_x1 0.0
set bus_x2 [expr {[col_x 15] + 1.6}]

foreach r {0 1} {
    set ry [row_y $r]
    tap_strip p $row_x1 $row_x2 $ry
    tap_strip n $row_x1 $row_x2 [expr {$ry + $vdd_dy}]
    rect nwell [expr {$row_x1 - 0.4}] [expr {$ry + $p_gate_dy - 0.5}] [expr {$row_x2 + 0.4}] [expr {$ry + $vdd_dy + 0.6}]
    foreach net $band_nets {
        set y [band_y $r $net]
        if {$net eq "CLK"} {
            rect m3 $row_x1 [expr {$y - 0.15}] $clk_x [expr {$y + 0.15}]
            pad m3 $clk_x $y 0.4
            via via3 $clk_x $y
            rect m4 [expr {$clk_x - 0.2}] [expr {$y - 0.15}] $row_x2 [expr {$y + 0.15}]
        } else {
            rect m3 $row_x1 [expr {$y - 0.15}] $row_x2 [expr {$y + 0.15}]
        }
    }
    for {set c 0} {$c < 16} {incr c} {
        set u [lindex $rows $r $c]
        set side [string index $u 0]
        set k [string index $u 1]
        if {[string index $u 1] eq "d"} {
            cell dummy ${side}d [col_x $c] $r {}
        } elseif {$side eq "a"} {
            cell unit $u [col_x $c] $r TRIM$k
        } else {
            cell unit $u [col_x $c] $r trimb$k
        }
    }
}

# Select inverters at the left end of the lower row
foreach k {0 1 2 3} {
    cell inverter $k [expr {12.6 + $k * $col_pitch}] 0 TRIM$k trimb$k
}

# Metal4 spines at the left end join the rows' tracks and rails; TRIMk and
# CLK run on down to their ports on the bottom edge
set spine_nets {TRIM0 TRIM1 TRIM2 TRIM3 trimb0 trimb1 trimb2 trimb3 CLK VSS VDD}
foreach net $spine_nets {
    set x [expr {$spine_x + [lsearch $spine_nets $net]}]
    set ys {}
    foreach r {0 1} {
        switch $net {
            VSS {set y [row_y $r]; stack $x $y m2 m4}
            VDD {set y [expr {[row_y $r] + $vdd_dy}]; stack $x $y m2 m4}
            default {set y [band_y $r $net]; via via3 $x $y; pad m4 $x $y 0.4}
        }
        lappend ys $y
    }
    if {[string match TRIM* $net] || $net eq "CLK"} {
        lappend ys 0.2
        pad m3 $x 0.2 0.4
        via via3 $x 0.2
        box [expr {$x - 0.15}]um 0 [expr {$x + 0.15}]um 0.3um
        paint m3
        label $net c m3
        select area label
        port make
        select clear
    }
    rect m4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# na bus above the array, nb bus below; TopMetal1 strips from each column
set na_bus_y1 [expr {$array_axis + $bus_d - 0.85}]
set na_bus_y2 [expr {$array_axis + $bus_d + 0.85}]
set nb_bus_y1 [expr {$array_axis - $bus_d - 0.85}]
set nb_bus_y2 [expr {$array_axis - $bus_d + 0.85}]
set tm_half 0.82
for {set c 0} {$c < 16} {incr c} {
    set x [col_x $c]
    if {[string index [lindex $rows 0 $c] 0] eq "a"} {
        rect m6 [expr {$x - $tm_half}] [expr {[row_y 0] + $cap_dy - 1.375}] [expr {$x + $tm_half}] $na_bus_y2
    } else {
        rect m6 [expr {$x - $tm_half}] $nb_bus_y1 [expr {$x + $tm_half}] [expr {[row_y 1] + $cap_dy + 1.375}]
    }
}
set bus_left [expr {[col_x 0] - 1.6}]
rect m6 $bus_left $na_bus_y1 [expr {$bus_x2 + 3.0}] $na_bus_y2
rect m6 $bus_left $nb_bus_y1 [expr {$bus_x2 + 3.0}] $nb_bus_y2

# na and nb come down to Metal3 at the right end of their buses
foreach {net y1 y2} [list na $na_bus_y1 $na_bus_y2 nb $nb_bus_y1 $nb_bus_y2] {
    set x1 [expr {$bus_x2 + 0.5}]
    set x2 [expr {$bus_x2 + 3.0}]
    rect m5 $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    via via5 [expr {$x1 + 0.8}] $yc 0.62
    via via5 [expr {$x1 + 1.65}] $yc 0.62
    foreach type {via4 via3} {
        foreach dx {0.4 0.9 1.4 1.9} {
            foreach dy {-0.5 0 0.5} {
                via $type [expr {$x1 + $dx}] [expr {$yc + $dy}]
            }
        }
    }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c m3
    select area label
    port make
    select clear
}

draw_vias

# Supply ports on the lower row's rails
set vss_y [row_y 0]
set vdd_y [expr {[row_y 0] + $vdd_dy}]
foreach {net y} [list VSS $vss_y VDD $vdd_y] {
    box ${row_x1}um [expr {$y - 0.2}]um [expr {$row_x1 + 1.0}]um [expr {$y + 0.2}]um
    label $net c m2
    select area label
    port make
    select clear
}

select top cell
puts "twirlq_trim bbox [box values]"
writeall force
gds write twirlq_trim
if {![info exists in_latch]} {quit -noprompt}
