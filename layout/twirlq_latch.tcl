# twirlq_latch: track-and-hold, StrongARM latch, VREF divider and trim array
# Run by make from a fresh folder under build/magic; draws twirlq_trim first and writes both cells.

# Cap and resistor sizes
set base_cap 8.4
set hold_cap 6.0
set lift_cap 3.0
set ref_cap 18.0
set res_width 2.0
set res_length 220.0
set res_segments 14
set res_pitch 3.0

# Pitches
set track_pitch 0.6
set dev_gap 0.5
set spine_pitch 0.6

# Trim array first, as its own cell, with the base-cap slot sized here
set in_latch 1
source [file join [file dirname [file normalize [info script]]] twirlq_trim.tcl]
set trim_top $na_bus_y2
set trim_na_y [expr {($na_bus_y1 + $na_bus_y2) / 2.0}]
set trim_nb_y [expr {($nb_bus_y1 + $nb_bus_y2) / 2.0}]
set trim_centre_x $centre_x
set trim_spine_x0 $spine_x
set trim_array_y [expr {[row_y 0] + 1.5 * $row_pitch}]
set trim_dx [expr {-$bus_x1}]
set trim_stack_x [expr {$bus_x2 + 1.75 + $trim_dx}]
set trim_right [expr {$trim_stack_x + 1.25}]
set trim_row_x2 [expr {$row_x2 + $trim_dx}]

# The trim script leaves scalars behind whose names are arrays here
unset -nocomplain row_x1 row_x2 spine_x rows

cellname create twirlq_latch
load twirlq_latch
snap internal
set vias {}
foreach name {tracks reach strip spine_x} {
    array unset $name
    array set $name {}
}

# MOS with its gate contact below the channel, centred at gate_y
proc mos {type name x gate_y w l} {
    set def [device $type $name $x 0 w $w l $l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
    set dy [expr {$gate_y - [lindex [pin $name G] 1]}]
    select cell $name
    delete
    getcell $def child 0 0 parent ${x}um ${dy}um
    identify $name
}

# Drain, gate and source of a row device; "-" leaves a pin for a bridge
proc wire {inst dnet gnet snet} {
    set row $::row_of($inst)
    if {$dnet ne "-"} {stub $inst D d$row $dnet}
    stub $inst G g$row $gnet
    if {$snet ne "-"} {stub $inst S d$row $snet}
}

# Metal1 jumper between two neighbouring pins, above the row
proc bridge {inst1 p1 inst2 p2} {
    set y $::bridge_y($::row_of($inst1))
    lassign [pin $inst1 $p1] x1 y1
    lassign [pin $inst2 $p2] x2 y2
    rect m1 [expr {$x1 - 0.1}] $y1 [expr {$x1 + 0.1}] $y
    rect m1 [expr {$x2 - 0.1}] $y2 [expr {$x2 + 0.1}] $y
    rect m1 [expr {$x1 - 0.1}] [expr {$y - 0.2}] [expr {$x2 + 0.1}] $y
}

# Vertical Metal3 joining a net's tracks; extra ys get a Metal4 landing
proc spine {net x chans {landings {}} {y_end {}}} {
    set ys {}
    foreach chan $chans {
        set ty $::tracks($chan,$net)
        lappend ys $ty
        pad m2 $x $ty
        via via2 $x $ty
        reach $chan $net $x
    }
    foreach y $landings {
        lappend ys $y
        pad m4 $x $y 0.4
        via via3 $x $y
    }
    if {$y_end ne {}} {lappend ys $y_end}
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    if {$y_end ne {} && $y_end <= $y1 + 0.15} {set y1 $y_end}
    rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    set ::spine_x($net) $x
}

# Wide supply spine with via2 pairs onto each rail or track
proc supply_spine {net x1 x2 y1 y2 chans rails} {
    rect m3 $x1 $y1 $x2 $y2
    foreach chan $chans {
        set ty $::tracks($chan,$net)
        reach $chan $net $x1
        reach $chan $net $x2
        foreach dx {0.4 1.0 1.6} {via via2 [expr {$x1 + $dx}] $ty}
    }
    foreach ty $rails {
        rect m2 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
        foreach dx {0.4 1.0 1.6} {via via2 [expr {$x1 + $dx}] $ty}
    }
}

# Metal4 run from x1 to a spine at height y
proc link {net x1 y} {
    set x2 $::spine_x($net)
    rect m4 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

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

# TopMetal1 down to Metal4 on a Metal5 island next to a cap
proc top_stack {x y} {
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect m4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    via via5 $x $y 0.62
    via_block via4 $x $y 2
}

# Trim array at the lower left, its base-cap slot in the middle
getcell twirlq_trim child 0 0 parent ${trim_dx}um 0um
identify XTRIM
set slot_x [expr {$trim_centre_x + $trim_dx}]
set trim_vss_y $vss_y
set trim_vdd_y $vdd_y
set trim_spine_x [expr {$trim_spine_x0 + $trim_dx}]
set trim_clk_x [expr {$trim_spine_x + 8.0}]

# Supply spines and the signal spine field, left of the rows
set supply_x(VSS) [expr {$trim_right + 2.0}]
set supply_x(VDD) [expr {$supply_x(VSS) + 2.6}]
# ibq runs between two grounded shields, so that neither q nor CLK kicks the
# latch's bias. q keeps the place beside the VDD spine.
# The latch's own nodes come last, each between grounded shields, with BIT
# and the SR latch at the far end from them.
set spine_nets {q shield_q ibq shield_clk CLK BIT bitb ya yb nbias tailb xa xb clkb tail
    shield_tail na shield_mid nb shield_nb qs shield_hold vs shield_vs clki vref}
set spine_x0 [expr {$supply_x(VDD) + 2.7}]
foreach net $spine_nets {
    set sx($net) [expr {$spine_x0 + [lsearch $spine_nets $net] * $spine_pitch}]
}
set rows_x0 [expr {$spine_x0 + ([llength $spine_nets] - 1) * $spine_pitch + 1.1}]

# Heights above the trim array: hold caps, lift caps, left-edge ports, divider
set cs_half [expr {$hold_cap / 2.0 + 0.6}]
set cb_half [expr {$lift_cap / 2.0 + 0.6}]
set cs_y [expr {$trim_top + 4.5 + $cs_half}]
set hold_link_y [expr {$cs_y + $hold_cap / 2.0 + 2.5}]
set cb_y [expr {$hold_link_y + 2.5 + $lift_cap / 2.0}]
set qs_link_y [expr {$cs_y + 1.6}]
set vs_link_y [expr {$hold_link_y + 0.8}]
set q_y [expr {$cb_y + $cb_half + 1.4}]

# Rows, bottom to top: gate channel, devices, drain and source channel
# ibq takes row 4's lowest gate track, between row 3's ground strip and VDD
# Names starting with gnd are grounded shield tracks.
set rows {
    1 nmos {VSS nbias} {tailb nbias} VSS
    2 nmos {VSS clki gnd1 qs gnd2 vs gnd3} {tail gnd1 na gnd2 nb gnd3 tailb} VSS
    3 nmos {VSS xa xb clkb CLK BIT ya yb bitb}
        {xa xb gnd1 na gnd2 nb gnd3 q gnd4 qs gnd5 vref gnd6 vs gnd7 clkb clki ya yb bitb BIT} VSS
    4 pmos {ibq VDD xa xb clki BIT ya bitb yb CLK clkb} {xa xb gnd1 na gnd2 nb gnd3 tail ya yb bitb BIT clkb clki nbias} VDD
    5 pmos {VDD CLK clki} {q gnd1 qs gnd2 vref gnd3 vs} VDD
}
set row_devices {
    1 {XDB1 2 1 XMNT0 2 1 XMNT1 2 1 XMNT2 2 1 XMNT3 2 1 XMNT4 2 1 XMNT5 2 1 XMNT6 2 1 XMNB 2 1
       XMNT7 2 1 XMNT8 2 1 XMNT9 2 1 XMNT10 2 1 XMNT11 2 1 XMNT12 2 1 XMNT13 2 1 XDB2 2 1}
    2 {XDN1 10 0.5 XMN1 10 0.5 XMN2 10 0.5 XDN2 10 0.5 XMTS 16 0.13}
    3 {XDR1 2 0.25 XMN3 2 0.25 XMN4 2 0.25 XDR2 2 0.25 XDT1 2 0.13 XTN1 2 0.13 XTN2 2 0.13 XDT2 2 0.13
       XMK1 1.5 0.13 XMK2 4 0.13 XMA1 1 0.13 XMB1 1 0.13 XMS2 1 0.13 XMS1 1 0.13 XMR1 1 0.13 XMR2 1 0.13}
    4 {XDP1 2 0.13 XMP3 2 0.13 XMP4 2 0.13 XDP2 2 0.13 XMP5 1 0.13 XMP6 1 0.13 XMP7 1 0.13 XMP8 1 0.13
       XMP9 0.5 0.13 XPA1 2 0.13 XPB1 2 0.13 XPS2 2 0.13 XPS1 2 0.13 XPR2 2 0.13 XPR1 2 0.13
       XPK1 3 0.13 XPK2 8 0.13 XMPB 2 1}
    5 {XDS1 4.5 0.13 XTP1 4.5 0.13 XTP3 1.5 0.13 XTP4 1.5 0.13 XTP2 4.5 0.13 XDS2 4.5 0.13}
}

set y 0.5
foreach {row kind gnets dnets supply} $rows {
    foreach net $gnets {
        track g$row $net $y
        set y [expr {$y + $track_pitch}]
    }
    set gate_y [expr {$y - $track_pitch + 0.65}]
    set wmax 0
    set x $rows_x0
    set last_hw 0
    foreach {name w l} [dict get $row_devices $row] {
        set hw [expr {$l / 2.0 + 0.37}]
        if {$last_hw > 0} {set x [expr {$x + $last_hw + $dev_gap + $hw}]}
        mos sg13_lv_$kind $name $x $gate_y $w $l
        set row_of($name) $row
        set last_hw $hw
        set wmax [expr {max($wmax, $w)}]
    }
    set row_x2($row) [expr {$x + $last_hw + 0.3}]
    set top [expr {$gate_y + 0.15 + $wmax}]
    set bridge_y($row) [expr {$top + 0.35}]
    set y [expr {$top + 0.8}]
    foreach net $dnets {
        track d$row $net $y
        set y [expr {$y + $track_pitch}]
    }
    set strip_y($row) [expr {$y + 0.1}]
    track d$row $supply $strip_y($row)
    set strip(d$row,$supply) 1
    if {$kind eq "pmos"} {
        rect nwell [expr {$rows_x0 - 1.0}] [expr {$gate_y - 0.6}] [expr {$row_x2($row) + 0.6}] [expr {$strip_y($row) + 0.6}]
        tap_strip n [expr {$rows_x0 - 0.6}] $row_x2($row) $strip_y($row)
    } else {
        tap_strip p [expr {$rows_x0 - 0.6}] $row_x2($row) $strip_y($row)
    }
    set y [expr {$strip_y($row) + 0.9}]
}

# The divider's channel clears both the caps and the rows
set res_chan_y [expr {max($q_y + 2.5, $strip_y(5) + 1.0)}]
set res_bottom [expr {$res_chan_y + 5 * $track_pitch + 0.4}]
# ibq enters well above q and runs in over the divider's VDD track
set ibq_y [expr {$res_chan_y + 2 * $track_pitch}]

# Dummies: every pin on the row's supply
foreach name {XDB1 XDB2 XDN1 XDN2 XDR1 XDR2 XDT1 XDT2} {
    wire $name VSS VSS VSS
}
foreach name {XDP1 XDP2 XDS1 XDS2} {
    wire $name VDD VDD VDD
}

# Tail bias: XMNB in the middle of its 14 copies
wire XMNB nbias nbias VSS
for {set i 0} {$i < 14} {incr i} {
    wire XMNT$i tailb nbias VSS
}
wire XMPB nbias ibq VDD

# Input pair and tail switch. XMN2 is mirrored so that the pair's sources
# meet in the middle and na and nb each sit between a dummy and tail.
select cell XMN2
sideways
select clear
wire XMN1 na qs tail
wire XMN2 nb vs tail
wire XMTS tail clki tailb

# Regeneration and precharge
wire XMN3 xa xb na
wire XMN4 xb xa nb
wire XMP3 xa xb VDD
wire XMP4 xb xa VDD
wire XMP5 xa clki VDD
wire XMP6 xb clki VDD
wire XMP7 na clki VDD
wire XMP8 nb clki VDD
wire XMP9 tail clki VDD

# Track and hold switches
wire XTN1 q clkb qs
wire XTN2 vref clkb vs
wire XTP1 q CLK qs
wire XTP3 q clki qs
wire XTP4 vref clki vs
wire XTP2 vref CLK vs

# Clock buffer
wire XMK1 clkb CLK VSS
wire XPK1 clkb CLK VDD
wire XMK2 clki clkb VSS
wire XPK2 clki clkb VDD

# Load inverters and SR latch
wire XMA1 ya xa VSS
wire XPA1 ya xa VDD
wire XMB1 yb xb VSS
wire XPB1 yb xb VDD
wire XMS1 bitb ya VSS
wire XMS2 bitb BIT VSS
wire XPS1 - ya VDD
wire XPS2 bitb BIT -
bridge XPS2 S XPS1 D
wire XMR1 BIT yb VSS
wire XMR2 BIT bitb VSS
wire XPR1 - yb VDD
wire XPR2 BIT bitb -
bridge XPR2 S XPR1 D

# Hold and lift caps above the trim array, qs side on the left
set cap_x(1) 9.0
set cap_x(2) 26.0
foreach side {1 2} {
    device cap_cmim XCS$side $cap_x($side) $cs_y w $hold_cap l $hold_cap
    device cap_cmim XCB$side $cap_x($side) $cb_y w $lift_cap l $lift_cap
}
foreach side {1 2} {
    set x $cap_x($side)
    # lift cap plate reaches down to the hold cap's top plate
    rect m5 [expr {$x - $cb_half}] [expr {$hold_link_y - 0.7}] [expr {$x + $cb_half}] [expr {$cb_y - $cb_half}]
    rect m6 [expr {$x - 0.82}] $cs_y [expr {$x + 0.82}] [expr {$hold_link_y + 0.7}]
    via via5 $x $hold_link_y 0.62
}
# hold cap bottoms share one plate strip
rect m5 $cap_x(1) [expr {$cs_y - $cs_half}] $cap_x(2) [expr {$cs_y - $cs_half + 2.0}]

# Grounded TopMetal1 strip between the na bus and the hold caps. Without it
# na couples to qs and vs and nb, far below, to neither.
set shield_y1 [expr {$trim_top + 1.64}]
set shield_y2 [expr {$shield_y1 + 1.64}]
rect m6 0 $shield_y1 $trim_right $shield_y2
rect m5 $cap_x(1) $shield_y1 $cap_x(2) [expr {$cs_y - $cs_half}]
foreach x [list $cap_x(1) $cap_x(2)] {
    via via5 $x [expr {($shield_y1 + $shield_y2) / 2.0}] 0.62
}

# Spines
spine q $sx(q) {d3 d5} [list $q_y]
spine ibq $sx(ibq) {g4} [list $ibq_y]
spine CLK $sx(CLK) {g3 g4 g5} {0.6}
spine BIT $sx(BIT) {g3 d3 g4 d4} {} 0
spine na $sx(na) {d2 d3 d4} [list $trim_na_y]
spine nb $sx(nb) {d2 d3 d4} [list $trim_nb_y]
spine qs $sx(qs) {g2 d3 d5} [list $qs_link_y]
spine vs $sx(vs) {g2 d3 d5} [list $vs_link_y]
spine clki $sx(clki) {g2 d3 g4 d4 g5} [list $cb_y]
spine tail $sx(tail) {d2 d4}
spine tailb $sx(tailb) {d1 d2}
spine nbias $sx(nbias) {g1 d1 d4}
foreach net {xa xb ya yb bitb clkb} {
    spine $net $sx($net) {g3 d3 g4 d4}
}

# Metal4 runs to the spine field
link CLK $trim_clk_x 0.6
pad m3 $trim_clk_x 0.6 0.4
via via3 $trim_clk_x 0.6
link na $trim_stack_x $trim_na_y
link nb $trim_stack_x $trim_nb_y

# qs runs under XCS2's grounded plate, vs straight out
set qs_x [expr {$cap_x(1) + 1.6}]
rect m4 [expr {$qs_x - 0.2}] $qs_link_y [expr {$qs_x + 0.2}] $hold_link_y
via via4 $qs_x [expr {$hold_link_y - 0.3}]
link qs $qs_x $qs_link_y
set vs_x [expr {$cap_x(2) + 1.6}]
rect m4 [expr {$vs_x - 0.2}] [expr {$hold_link_y - 0.5}] [expr {$vs_x + 0.2}] $vs_link_y
via via4 $vs_x [expr {$hold_link_y - 0.3}]
link vs $vs_x $vs_link_y

# Lift cap tops joined in TopMetal1 and taken down on the right. The bar and
# its via stack are repeated left of XCB1, so that clki sees qs and vs alike.
set clki_x [expr {$cap_x(2) + $cb_half + 1.5}]
set clki_mirror_x [expr {$cap_x(1) - $cb_half - 1.5}]
rect m6 $clki_mirror_x [expr {$cb_y - $lift_cap / 2.0 + 0.2}] $clki_x [expr {$cb_y + $lift_cap / 2.0 - 0.2}]
top_stack $clki_x $cb_y
top_stack $clki_mirror_x $cb_y
link clki $clki_x $cb_y

# Base caps in the trim array's central slot
set base_plate [expr {$base_cap / 2.0 + 0.6}]
set xca_y [expr {$trim_array_y + $base_plate + 0.1}]
set xcb_y [expr {$trim_array_y - $base_plate - 0.1}]
device cap_cmim XCA $slot_x $xca_y w $base_cap l $base_cap
device cap_cmim XCB $slot_x $xcb_y w $base_cap l $base_cap
rect m5 [expr {$slot_x - $base_plate}] [expr {$xcb_y + $base_plate}] [expr {$slot_x + $base_plate}] [expr {$xca_y - $base_plate}]
rect m6 [expr {$slot_x - 1.0}] $xca_y [expr {$slot_x + 1.0}] $trim_top
rect m6 [expr {$slot_x - 1.0}] $nb_bus_y1 [expr {$slot_x + 1.0}] $xcb_y

# Base cap bottoms down to the trim's ground rail
set base_gnd_x [expr {$slot_x - $base_plate + 0.2}]
foreach y [list $xca_y $xcb_y] {
    via via4 $base_gnd_x $y
}
rect m4 [expr {$base_gnd_x - 0.2}] [expr {$trim_vss_y - 0.2}] [expr {$base_gnd_x + 0.2}] [expr {$xca_y + 0.2}]
pad m3 $base_gnd_x $trim_vss_y 0.4
via via3 $base_gnd_x $trim_vss_y
via via2 $base_gnd_x $trim_vss_y

# VREF divider: segments interleaved T B B T, a dummy at each end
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

# Chains: each link is its own short Metal2 piece on the shared track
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
# Reference cap in the free space right of the input pair
set xcr_half [expr {$ref_cap / 2.0 + 0.6}]
set xcr_x [expr {$row_x2(2) + 2.5 + $xcr_half}]
set xcr_y [expr {$strip_y(1) + 1.5 + $xcr_half}]
device cap_cmim XCR $xcr_x $xcr_y w $ref_cap l $ref_cap

# top plate: TopMetal1 out to the left, then Metal4 under the gate channel
set vref_bar_y [expr {$xcr_y - $ref_cap / 2.0 + 0.2 + 0.82}]
set vref_stack_x [expr {$xcr_x - $xcr_half - 1.5}]
set vref_link_y [expr {$strip_y(1) + 0.8}]
rect m6 $vref_stack_x [expr {$vref_bar_y - 0.82}] $xcr_x [expr {$vref_bar_y + 0.82}]
top_stack $vref_stack_x $vref_bar_y
rect m4 [expr {$vref_stack_x - 0.2}] $vref_link_y [expr {$vref_stack_x + 0.2}] $vref_bar_y
spine vref $sx(vref) {d3 d5 rb} [list $vref_link_y]
link vref $vref_stack_x $vref_link_y

# bottom plate straight down to the bias row's ground rail
set xcr_gnd_x [expr {$xcr_x + 0.5}]
via_block via4 $xcr_gnd_x [expr {$xcr_y - $xcr_half + 0.6}] 2
rect m4 [expr {$xcr_gnd_x - 0.5}] [expr {$strip_y(1) - 0.3}] [expr {$xcr_gnd_x + 0.5}] [expr {$xcr_y - $xcr_half + 1.1}]
rect m3 [expr {$xcr_gnd_x - 0.5}] [expr {$strip_y(1) - 0.3}] [expr {$xcr_gnd_x + 0.5}] [expr {$strip_y(1) + 0.3}]
foreach dx {-0.25 0.25} {
    via via3 [expr {$xcr_gnd_x + $dx}] $strip_y(1)
    via via2 [expr {$xcr_gnd_x + $dx}] $strip_y(1)
}

# Supplies
set top_y [expr {$res_top + 3 * $track_pitch}]
supply_spine VSS $supply_x(VSS) [expr {$supply_x(VSS) + 2.0}] 0 $top_y \
    {g1 g2 g3 rb rt} [list $trim_vss_y $strip_y(1) $strip_y(2) $strip_y(3)]
supply_spine VDD $supply_x(VDD) [expr {$supply_x(VDD) + 2.0}] 0 [expr {$res_chan_y + 2 * $track_pitch + 0.3}] \
    {g4 g5 rb} [list $trim_vdd_y $strip_y(4) $strip_y(5)]
foreach row {1 2 3 4 5} {
    rect m2 [expr {$supply_x(VSS)}] [expr {$strip_y($row) - 0.2}] [expr {$rows_x0 - 0.6}] [expr {$strip_y($row) + 0.2}]
}
rect m2 $trim_row_x2 [expr {$trim_vss_y - 0.2}] [expr {$supply_x(VSS) + 2.0}] [expr {$trim_vss_y + 0.2}]
rect m2 $trim_row_x2 [expr {$trim_vdd_y - 0.2}] [expr {$supply_x(VDD) + 2.0}] [expr {$trim_vdd_y + 0.2}]

# Shields in the spine field, grounded on the NMOS rows' rails
set spine_top [expr {max($vs_link_y, $trim_na_y, $tracks(d5,vs))}]
foreach name {shield_tail shield_mid shield_nb shield_hold shield_vs} {
    set x $sx($name)
    rect m3 [expr {$x - 0.15}] [expr {$strip_y(1) - 0.15}] [expr {$x + 0.15}] [expr {$spine_top + 0.15}]
    foreach row {1 2 3} {
        pad m2 $x $strip_y($row)
        via via2 $x $strip_y($row)
    }
}

# Shields on each side of ibq, grounded at both ends
foreach name {shield_q shield_clk} {
    set x $sx($name)
    set y1 $strip_y(3)
    set y2 $tracks(rb,VSS)
    rect m3 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    foreach y [list $y1 $y2] {
        pad m2 $x $y
        via via2 $x $y
    }
    reach rb VSS $x
}

# Ground run from the hold caps
set gnd_hold_y [expr {$cs_y - $cs_half + 1.0}]
via_block via4 [expr {$cap_x(2) + 2.0}] $gnd_hold_y 2
rect m4 [expr {$cap_x(2) + 1.5}] [expr {$gnd_hold_y - 0.5}] [expr {$supply_x(VSS) + 2.0}] [expr {$gnd_hold_y + 0.5}]
via_block via3 [expr {$supply_x(VSS) + 1.0}] $gnd_hold_y 2

# Shield tracks from the VSS spine to the far end of their channel
foreach key [array names tracks *,gnd*] {
    lassign [split $key ,] chan
    set x2 $supply_x(VSS)
    foreach other [array names reach $chan,*] {
        set x2 [expr {max($x2, [tcl::mathfunc::max {*}$reach($other)])}]
    }
    reach $chan [lindex [split $key ,] 1] $supply_x(VSS)
    reach $chan [lindex [split $key ,] 1] $x2
    foreach dx {0.4 1.0 1.6} {via via2 [expr {$supply_x(VSS) + $dx}] $tracks($key)}
}

draw_tracks

# Ports: q and ibq on the left edge, the rest on the bottom edge
foreach {net y} [list q $q_y ibq $ibq_y] {
    port_label $net m3 0 [expr {$y - 0.25}] 1.0 [expr {$y + 0.25}]
    pad m4 0.5 $y 0.4
    via via3 0.5 $y
    rect m4 0.3 [expr {$y - 0.2}] $sx($net) [expr {$y + 0.2}]
}
port_label BIT m3 [expr {$sx(BIT) - 0.15}] 0 [expr {$sx(BIT) + 0.35}] 0.5
foreach k {0 1 2 3} {
    set x [expr {$trim_spine_x + $k}]
    port_label TRIM$k m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
}
port_label CLK m3 [expr {$trim_clk_x - 0.25}] 0 [expr {$trim_clk_x + 0.25}] 0.5
port_label VSS m3 $supply_x(VSS) 0 [expr {$supply_x(VSS) + 2.0}] 2.0
port_label VDD m3 $supply_x(VDD) 0 [expr {$supply_x(VDD) + 2.0}] 2.0

draw_vias

select top cell
puts "twirlq_latch bbox [box values]"
writeall force
gds write twirlq_latch
quit -noprompt
