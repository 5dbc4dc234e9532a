# twirlq_trim: 4-bit cap_cmim trim array with its switches
# Run with the kit's magicrc (twirlq_latch.tcl sources it);
# writes twirlq_trim.mag and .gds.

# The latch sets base_cap before sourcing this script. The central slot that
# holds XCA and XCB, and the row pitch that stacks them, follow it.
if {![info exists base_cap]} {set base_cap 5.0}
set unit_cap 2.0
set col_pitch 3.6
set row_pitch [expr {max(3.6, (2.0 * ($base_cap + 1.2) + 0.4 - 3.2) / 3.0)}]
if {![info exists base_cap_w]} {set base_cap_w $base_cap}
set base_slot [expr {$base_cap_w + 1.6}]
set dev_pitch 1.3
set track_pitch 0.6

# Array: columns 0-3 and 4-7 around a central slot kept free for the
# latch's base caps XCA (upper) and XCB (lower). Wherever a column of na
# plates meets one of nb plates the pitch grows to fit a grounded TopMetal1
# shield between them, and the slot is widened to keep XCB clear of the na
# columns beside it.
set array_y0 43.5
set shield_gap 3.2
set slot_gap 3.9
proc col_x {c} {
    set x [expr {$c * $::col_pitch}]
    if {$c >= 4} {set x [expr {$x + $::base_slot + 2 * $::slot_gap}]}
    foreach b {0 2 4 6} {
        if {$c > $b} {set x [expr {$x + $::shield_gap}]}
    }
    return $x
}
proc row_y {r} {return [expr {$::array_y0 + $r * $::row_pitch}]}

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

# MOS with its gate contact centred at gate_y
proc mos {type name x gate_y w l} {
    if {[string match *pmos $type]} {
        set opts {topc 1 botc 0}
    } else {
        set opts {topc 0 botc 1}
    }
    set def [device $type $name $x 0 w $w l $l nf 1 {*}$opts viasrc 0 viadrn 0 viagate 0]
    set dy [expr {$gate_y - [lindex [pin $name G] 1]}]
    select cell $name
    delete
    getcell $def child 0 0 parent ${x}um ${dy}um
    identify $name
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

# Metal1 jumper between two neighbouring pins, below or above the row
proc bridge {inst1 p1 inst2 p2 y} {
    lassign [pin $inst1 $p1] x1 y1
    lassign [pin $inst2 $p2] x2 y2
    rect m1 [expr {$x1 - 0.1}] [expr {min($y1, $y)}] [expr {$x1 + 0.1}] [expr {max($y1, $y)}]
    rect m1 [expr {$x2 - 0.1}] [expr {min($y2, $y)}] [expr {$x2 + 0.1}] [expr {max($y2, $y)}]
    rect m1 [expr {$x1 - 0.1}] [expr {$y - 0.1}] [expr {$x2 + 0.1}] [expr {$y + 0.1}]
}

# Vertical Metal3 joining a net's tracks in several channels
proc spine {net x chans {y_end {}}} {
    set ys {}
    foreach chan $chans {
        set ty $::tracks($chan,$net)
        lappend ys $ty
        pad m2 $x $ty
        via via2 $x $ty
        reach $chan $net $x
    }
    if {$y_end ne {}} {lappend ys $y_end}
    set y1 [expr {[tcl::mathfunc::min {*}$ys]}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys]}]
    rect m3 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
}

# Metal4 lane landing on a Metal2 track through a via stack
proc drop {net x chan} {
    set ty $::tracks($chan,$net)
    pad m2 $x $ty
    pad m3 $x $ty 0.4
    via via2 $x $ty
    via via3 $x $ty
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

# Channels, bottom to top
set ng_base 0.5
set ng_nets {TRIM0 TRIM1 TRIM2 TRIM3 trimb0 trimb1 trimb2 trimb3}
foreach net $ng_nets {
    track ng $net [expr {$ng_base + [lsearch $ng_nets $net] * $track_pitch}]
}
set n_gate_y 5.4

set ns_base 10.05
set ns_nets {trimb0 trimb1 trimb2 trimb3 bota0 bota1 bota2 bota3 botb0 botb1 botb2 botb3}
foreach net $ns_nets {
    track ns $net [expr {$ns_base + [lsearch $ns_nets $net] * $track_pitch}]
}
set vss_y 17.35
track ns VSS $vss_y
set strip(ns,VSS) 1

set vdd_y 19.2
track ps VDD $vdd_y
set strip(ps,VDD) 1
set ps_base 19.9
set ps_nets {bota0 bota1 bota2 bota3 botb0 botb1 botb2 botb3 trimb0 trimb1 trimb2 trimb3}
foreach net $ps_nets {
    track ps $net [expr {$ps_base + [lsearch $ps_nets $net] * $track_pitch}]
}
set p_gate_y 28.4
set pre_y 27.1

set pg_base 28.9
set pg_nets {CLK TRIM0 TRIM1 TRIM2 TRIM3 trimb0 trimb1 trimb2 trimb3}
foreach net $pg_nets {
    track pg $net [expr {$pg_base + [lsearch $pg_nets $net] * $track_pitch}]
}

set coll_base 34.5
set coll_nets {bota0 bota1 bota2 bota3 botb0 botb1 botb2 botb3}
foreach net $coll_nets {
    set coll_y($net) [expr {$coll_base + [lsearch $coll_nets $net] * $track_pitch}]
}

# PMOS row: switch and precharge pairs, inverters in the middle
set unit_w {0 0.15 1 0.3 2 0.6 3 1.2}
set pmos_order {}
foreach k {3 2 1 0} {lappend pmos_order XPSa$k XPCa$k}
foreach k {0 1 2 3} {lappend pmos_order XPI$k}
foreach k {0 1 2 3} {lappend pmos_order XPSb$k XPCb$k}
set centre_x [expr {([col_x 3] + [col_x 4]) / 2.0}]
set x [expr {$centre_x - ([llength $pmos_order] - 1) * $dev_pitch / 2.0}]
foreach name $pmos_order {
    set k [string index $name end]
    switch -glob $name {
        XPS* {set w [dict get $unit_w $k]}
        XPC* {set w 0.5}
        XPI* {set w 1}
    }
    mos sg13_lv_pmos $name $x $p_gate_y $w 0.13
    set x [expr {$x + $dev_pitch}]
}

# NMOS row: switches and inverters
set nmos_order {}
foreach k {3 2 1 0} {lappend nmos_order XMSa$k}
foreach k {0 1 2 3} {lappend nmos_order XMI$k}
foreach k {0 1 2 3} {lappend nmos_order XMSb$k}
set x [expr {$centre_x - ([llength $nmos_order] - 1) * $dev_pitch / 2.0}]
foreach name $nmos_order {
    set k [string index $name end]
    switch -glob $name {
        XMS* {set w [expr {0.5 * (1 << $k)}]}
        XMI* {set w 0.5}
    }
    mos sg13_lv_nmos $name $x $n_gate_y $w 0.13
    set x [expr {$x + $dev_pitch}]
}

# Wells and taps
set row_x1 [expr {$centre_x - 14.5}]
set row_x2 [expr {$centre_x + 14.5}]
rect nwell [expr {$row_x1 - 0.4}] [expr {$vdd_y - 0.6}] [expr {$row_x2 + 0.4}] [expr {$p_gate_y + 0.6}]
tap_strip n $row_x1 $row_x2 $vdd_y
tap_strip p $row_x1 $row_x2 $vss_y

# Inverters
foreach k {0 1 2 3} {
    stub XPI$k G pg TRIM$k
    stub XPI$k S ps VDD
    stub XPI$k D ps trimb$k
    stub XMI$k G ng TRIM$k
    stub XMI$k S ns VSS
    stub XMI$k D ns trimb$k
}

# Precharge and select PMOS
foreach k {0 1 2 3} {
    foreach side {a b} {
        if {$side eq "a"} {set sel TRIM$k} else {set sel trimb$k}
        stub XPC$side$k G pg CLK
        stub XPC$side$k S ps VDD
        bridge XPS$side$k S XPC$side$k D $pre_y
        stub XPS$side$k G pg $sel
    }
}

# Switch gates and sources
foreach k {0 1 2 3} {
    stub XMSa$k G ng TRIM$k
    stub XMSa$k S ns VSS
    stub XMSb$k G ng trimb$k
    stub XMSb$k S ns VSS
}

# Select PMOS drains
foreach k {0 1 2 3} {
    stub XPSa$k D ps bota$k
    stub XPSb$k D ps botb$k
}

# Trim switch drains, one line each
# XMSa0 drain to bota0
stub XMSa0 D ns bota0
# XMSa1 drain to bota1
stub XMSa1 D ns bota1
# XMSa2 drain to bota2
stub XMSa2 D ns bota2
# XMSa3 drain to bota3
stub XMSa3 D ns bota3
# XMSb0 drain to botb0
stub XMSb0 D ns botb0
# XMSb1 drain to botb1
stub XMSb1 D ns botb1
# XMSb2 drain to botb2
stub XMSb2 D ns botb2
# XMSb3 drain to botb3
stub XMSb3 D ns botb3

# Gate nets between channels; TRIMk and CLK run on to the bottom edge
set spine_x [expr {$centre_x - 2.1}]
foreach k {0 1 2 3} {
    spine TRIM$k [expr {$spine_x + $k}] {ng pg} 0.15
    spine trimb$k [expr {$spine_x + 4 + $k}] {ng ns ps pg}
}
spine CLK [expr {$spine_x + 8}] {pg} 0.15

# Unit caps, by column from the bottom row; "-" is an empty slot
set columns {
    0 {a3 a3 a3 a3}
    1 {b3 b3 b3 b3}
    2 {b0 b2 b1 b2}
    3 {a2 a1 a2 a0}
    4 {- a2 a1 a2}
    5 {b2 b1 b2 -}
    6 {b3 b3 b3 b3}
    7 {a3 a3 a3 a3}
}
set lane_offset {0 {0} 1 {0} 2 {-0.9 0 0.9} 3 {-0.9 0 0.9} 4 {-0.45 0.45} 5 {-0.45 0.45} 6 {0} 7 {0}}
set lane_bits {0 {a3} 1 {b3} 2 {b0 b2 b1} 3 {a2 a1 a0} 4 {a2 a1} 5 {b2 b1} 6 {b3} 7 {a3}}

set cap_def {}
set n 0
foreach {c units} $columns {
    for {set r 0} {$r < 4} {incr r} {
        set u [lindex $units $r]
        if {$u eq "-"} continue
        set side [string index $u 0]
        set k [string index $u 1]
        set name XC$side${k}_$n
        incr n
        device cap_cmim $name [col_x $c] [row_y $r] w $unit_cap l $unit_cap
        set lane [lsearch [dict get $lane_bits $c] $u]
        set lx [expr {[col_x $c] + [lindex [dict get $lane_offset $c] $lane]}]
        via via4 $lx [row_y $r]
    }
}

# Bottom-plate lanes in Metal4, gathered on Metal3 collectors below the
# array; one lane of each net runs on down to the switch channels
set nb_bus_y1 39.3
set nb_bus_y2 41.0
set na_bus_y1 [expr {[row_y 3] + 2.5}]
set na_bus_y2 [expr {$na_bus_y1 + 1.7}]
array set main_lane {}
foreach {c bits} $lane_bits {
    foreach u $bits off [dict get $lane_offset $c] {
        set lx [expr {[col_x $c] + $off}]
        set net bot$u
        set top_r -1
        set bottom_r 4
        set units [dict get $columns $c]
        for {set r 0} {$r < 4} {incr r} {
            if {[lindex $units $r] eq $u} {
                set top_r $r
                if {$r < $bottom_r} {set bottom_r $r}
            }
        }
        set cy $coll_y($net)
        pad m3 $lx $cy 0.4
        via via3 $lx $cy
        lappend coll_x($net) $lx
        set y_low $cy
        if {![info exists main_lane($net)]} {
            set main_lane($net) $lx
            set y_low [expr {$::tracks(ns,$net)}]
            drop $net $lx ps
            drop $net $lx ns
        }
        rect m4 [expr {$lx - 0.2}] [expr {$y_low - 0.2}] [expr {$lx + 0.2}] [expr {[row_y $top_r] + 0.2}]
    }
}
foreach net $coll_nets {
    set xs $coll_x($net)
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$coll_y($net) - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$coll_y($net) + 0.15}]
}

# Top plates: a columns up to the na bus, b columns down to the nb bus
set tm_half 0.82
foreach {c units} $columns {
    set rows {}
    for {set r 0} {$r < 4} {incr r} {
        if {[lindex $units $r] ne "-"} {lappend rows $r}
    }
    set x [col_x $c]
    if {[string index [lindex $units [lindex $rows 0]] 0] eq "a"} {
        rect m6 [expr {$x - $tm_half}] [row_y [lindex $rows 0]] [expr {$x + $tm_half}] $na_bus_y2
    } else {
        rect m6 [expr {$x - $tm_half}] $nb_bus_y1 [expr {$x + $tm_half}] [row_y [lindex $rows end]]
    }
}
set bus_x1 [expr {[col_x 0] - 1.6}]
set bus_x2 [expr {[col_x 7] + 1.6}]

# Shields between na and nb columns, grounded through Metal4 on the VSS rail
set shield_y1 [expr {$nb_bus_y2 + 1.7}]
set shield_y2 [expr {$na_bus_y1 - 1.7}]
foreach b {0 2 4 6} {
    set x [expr {([col_x $b] + [col_x [expr {$b + 1}]]) / 2.0}]
    rect m6 [expr {$x - $tm_half}] $shield_y1 [expr {$x + $tm_half}] $shield_y2
    set y [expr {$shield_y1 + 0.8}]
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    via via5 $x $y 0.62
    via via4 $x $y
    rect m4 [expr {$x - 0.2}] [expr {$vss_y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    pad m3 $x $vss_y 0.4
    via via3 $x $vss_y
    via via2 $x $vss_y
    lappend shield_x $x
}
set x1 [expr {min($row_x1, [lindex $shield_x 0] - 0.3)}]
set x2 [expr {max($row_x2, [lindex $shield_x end] + 0.3)}]
rect m2 $x1 [expr {$vss_y - 0.2}] $x2 [expr {$vss_y + 0.2}]
rect m6 $bus_x1 $na_bus_y1 [expr {$bus_x2 + 3.0}] $na_bus_y2
rect m6 $bus_x1 $nb_bus_y1 [expr {$bus_x2 + 3.0}] $nb_bus_y2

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

draw_tracks
draw_vias

# Ports
foreach k {0 1 2 3} {
    set x [expr {$spine_x + $k}]
    box [expr {$x - 0.15}]um 0 [expr {$x + 0.15}]um 0.3um
    label TRIM$k c m3
    select area label
    port make
    select clear
}
set x [expr {$spine_x + 8}]
box [expr {$x - 0.15}]um 0 [expr {$x + 0.15}]um 0.3um
label CLK c m3
select area label
port make
select clear
box [expr {$row_x1}]um [expr {$vdd_y - 0.2}]um [expr {$row_x1 + 1.0}]um [expr {$vdd_y + 0.2}]um
label VDD c m2
select area label
port make
select clear
box [expr {$row_x1}]um [expr {$vss_y - 0.2}]um [expr {$row_x1 + 1.0}]um [expr {$vss_y + 0.2}]um
label VSS c m2
select area label
port make
select clear

select top cell
puts "twirlq_trim bbox [box values]"
writeall force
gds write twirlq_trim
if {![info exists in_latch]} {quit -noprompt}
