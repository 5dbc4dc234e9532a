# twirlq_shifter: det (VDDHV swing) to clkt on VDD
# Run by make from a fresh folder under build/, with the kit's magicrc.

source [file join [file dirname [file normalize [info script]]] leaf_route.tcl]

drc off
load twirlq_shifter -silent
leaf::reset

# rows and channels, bottom to top
set rail_vss 0.5
set channel_a {1.0 3.4}
set row_n 3.8
set channel_b {6.6 9.0}
set row_p 9.6
set channel_c {13.7 16.1}
set rail_vdd 16.6
set well_top 17.6

set n_opts {topc 1 botc 0 guard 0}
set p_opts {topc 0 botc 1 guard 0}

# thick-oxide input inverter at the left, where det comes in
leaf::device MN1 sg13_hv_nmos 1.2 $row_n w 1 l 0.45 {*}$n_opts
set pmos_half 1.16
set x_gate [lindex [leaf::pin MN1 G] 0]
leaf::device MP1_a sg13_hv_pmos [expr {$x_gate - $pmos_half}] $row_p w 2.5 l 0.4 {*}$p_opts
set right [leaf::device MP1_b sg13_hv_pmos [expr {$x_gate - $pmos_half + 2.0}] $row_p w 2.5 l 0.4 {*}$p_opts]

# thin-oxide buffer, clear of the thick oxide
set x [expr {$right + 1.6}]
foreach {name w} {MN2 1 MN3 1 MN4 2} {
    set x [expr {[leaf::device $name sg13_lv_nmos $x $row_n w $w l 0.13 {*}$n_opts] + 1.2}]
}
set x_end [expr {$x - 1.2 + 1.2}]

set lv_half 0.715
foreach {name w partner} {MP2 0.5 MN2 MP3 1.6 MN3 MP4 3.2 MN4} {
    set x_gate [lindex [leaf::pin $partner G] 0]
    set extra [expr {$w < 0.6 ? {gate_to_polycont 0.4} : {}}]
    leaf::device $name sg13_lv_pmos [expr {$x_gate - $lv_half}] $row_p w $w l 0.13 {*}$p_opts {*}$extra
}
set x_end [expr {max($x_end, [lindex [leaf::bbox MP4] 2] + 1.0)}]

set ::leaf::xmin 0
set ::leaf::xmax [leaf::snap $x_end]

# taps: ptap rail along the bottom, ntap rail on VDD in the well along the top
leaf::rect psd 0 [expr {$rail_vss - 0.3}] $::leaf::xmax [expr {$rail_vss + 0.3}]
leaf::rect psc 0.3 [expr {$rail_vss - 0.15}] [expr {$::leaf::xmax - 0.3}] [expr {$rail_vss + 0.15}]
leaf::rect m1 0 [expr {$rail_vss - 0.3}] $::leaf::xmax [expr {$rail_vss + 0.3}]

leaf::rect nwell 0 $row_p $::leaf::xmax $well_top
leaf::rect nsd 0.7 [expr {$rail_vdd - 0.3}] [expr {$::leaf::xmax - 0.7}] [expr {$rail_vdd + 0.3}]
leaf::rect nsc 1.0 [expr {$rail_vdd - 0.15}] [expr {$::leaf::xmax - 1.0}] [expr {$rail_vdd + 0.15}]
leaf::rect m1 0 [expr {$rail_vdd - 0.3}] $::leaf::xmax [expr {$rail_vdd + 0.3}]

# routing
leaf::channel A {*}$channel_a bottom
leaf::channel B {*}$channel_b bottom
leaf::channel C {*}$channel_c top
leaf::rail VSS A $rail_vss
leaf::rail VDD C $rail_vdd

proc nmos {net args} {
    foreach item $args {
        lassign [split $item .] inst label
        set channel [expr {$label eq "G" ? "B" : "A"}]
        leaf::connect $net [list pin $inst $label $channel]
    }
}
proc pmos {net args} {
    foreach item $args {
        lassign [split $item .] inst label
        set channel [expr {$label eq "G" ? "B" : "C"}]
        leaf::connect $net [list pin $inst $label $channel]
    }
}

nmos VSS MN1.S MN2.S MN3.S MN4.S
leaf::connect VSS {edge left A}
pmos VDD MP1_a.S MP1_b.S MP2.S MP3.S MP4.S
leaf::connect VDD {edge left C}

nmos det MN1.G
pmos det MP1_a.G MP1_b.G
leaf::connect det {edge left B}
nmos detb MN1.D MN2.G
pmos detb MP1_a.D MP1_b.D MP2.G
nmos clkb1 MN2.D MN3.G
pmos clkb1 MP2.D MP3.G
nmos clkb2 MN3.D MN4.G
pmos clkb2 MP3.D MP4.G
nmos clkt MN4.D
pmos clkt MP4.D
leaf::connect clkt {edge right B}

leaf::route
leaf::paint_vias
leaf::make_ports {det clkt VDD VSS}

save twirlq_shifter
writeall force
gds write twirlq_shifter.gds
