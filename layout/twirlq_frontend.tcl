# twirlq_frontend: SPAD quench, hold-off timer and recharge on VDDHV
# Run by make from a fresh folder under build/, with the kit's magicrc.

source [file join [file dirname [file normalize [info script]]] leaf_route.tcl]

drc off
load twirlq_frontend -silent
leaf::reset

# rows and channels, bottom to top
set rail_vss 0.5
set channel_a {1.0 3.5}
set row_n 3.9
set channel_b {9.0 11.4}
set row_p 11.8
set channel_c {15.7 18.1}
set rail_vddhv 18.6
set well_top 19.6

set hv_n {sg13_hv_nmos topc 1 botc 0 guard 0}
set hv_p {sg13_hv_pmos topc 0 botc 1 guard 0}

# quench resistor: four 17 um segments in series
set x_res 0.6
leaf::device XRQ rhigh $x_res $row_n w 0.5 l 17 nx 4 bar 0 guard 0
lassign [leaf::bbox XRQ] rx1 ry1 rx2 ry2

# nmos row: recharge switch next to the quench, logic, timer, then the bias mirror
set x [expr {$rx2 + 1.2}]
set gap 0.9
foreach {name w l} {
    XNR_a 4 0.45  XNR_b 4 0.45  XNR_c 3 0.45  XNG 3 0.45
    XNBF 0.6 0.45  XND2 0.3 0.45  XND1 0.3 0.45  XNS 0.6 0.45  XNH 0.6 0.45
    XNE 0.6 0.45  XNF 0.6 0.45  XNW 4 0.45
    XNT_a 4.2 1  XNT_b 4.2 1  XNB_a 4 2  XNB_b 4 2  XNQ_a 4 2  XNQ_b 4 2
    XRF 0.3 10
} {
    set extra [expr {$w < 0.6 ? {gate_to_polycont 0.4} : {}}]
    set right [leaf::device $name [lindex $hv_n 0] $x $row_n w $w l $l {*}[lrange $hv_n 1 end] {*}$extra]
    set x [expr {$right + $gap}]
    if {$name in {XNR_c XNW XNT_b XNQ_b}} {set x [expr {$x + 0.4}]}
}
set x_end [expr {$x - $gap + 1.0}]

# pmos row: each over the nmos that shares its gate
proc gate_x {name} {lindex [leaf::pin $name G] 0}
set pmos_half 1.16
foreach {name w partner} {
    XPG 2.5 XNG  XPB 1.5 XNBF  XPD2 1 XND2  XPD1 1 XND1  XPS 0.3 XNS
    XPH 0.6 XNH  XPE 0.6 XNE  XPT 2 XNW
} {
    set xp [expr {[gate_x $partner] - $pmos_half}]
    set extra [expr {$w < 0.6 ? {gate_to_polycont 0.4} : {}}]
    leaf::device $name [lindex $hv_p 0] $xp $row_p w $w l 0.4 {*}[lrange $hv_p 1 end] {*}$extra
}

set ::leaf::xmin 0
set ::leaf::xmax [leaf::snap $x_end]

# taps: ptap rail along the bottom, ntap rail in the well along the top
leaf::rect hvpsd 0 [expr {$rail_vss - 0.3}] $::leaf::xmax [expr {$rail_vss + 0.3}]
leaf::rect hvpsc 0.3 [expr {$rail_vss - 0.15}] [expr {$::leaf::xmax - 0.3}] [expr {$rail_vss + 0.15}]
leaf::rect m1 0 [expr {$rail_vss - 0.3}] $::leaf::xmax [expr {$rail_vss + 0.3}]

lassign [leaf::bbox XPG] well_x1
set well_x1 [expr {$well_x1 - 0.2}]
set well_x2 [expr {[lindex [leaf::bbox XPT] 2] + 0.2}]
leaf::rect nwell $well_x1 $row_p $well_x2 $well_top
leaf::rect hvnsd [expr {$well_x1 + 0.7}] [expr {$rail_vddhv - 0.3}] [expr {$well_x2 - 0.7}] [expr {$rail_vddhv + 0.3}]
leaf::rect hvnsc [expr {$well_x1 + 1.0}] [expr {$rail_vddhv - 0.15}] [expr {$well_x2 - 1.0}] [expr {$rail_vddhv + 0.15}]
leaf::rect m1 [expr {$well_x1 + 0.7}] [expr {$rail_vddhv - 0.3}] [expr {$well_x2 - 0.7}] [expr {$rail_vddhv + 0.3}]

# quench resistor segments in series, ANODE at segment 0 and VSS at segment 3
foreach {a b} {R1_0 R1_1 R2_1 R2_2 R1_2 R1_3} {
    lassign [leaf::pin XRQ $a] xa ya
    lassign [leaf::pin XRQ $b] xb yb
    leaf::wire m2 [expr {$xa - 0.15}] $ya [expr {$xb + 0.15}] $yb 0.3
}

# routing
leaf::channel A {*}$channel_a bottom
leaf::channel B {*}$channel_b bottom
leaf::channel C {*}$channel_c top
leaf::rail VSS A $rail_vss
leaf::rail VDDHV C $rail_vddhv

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

nmos VSS XNB_a.S XNB_b.S XNQ_a.S XNQ_b.S XNW.S XNS.S XNH.S XNE.S \
    XND1.S XND2.S XNBF.S XNG.S XNR_a.S XNR_b.S XNR_c.S
leaf::connect VSS {pin XRQ R2_3 A} {edge left A}
pmos VDDHV XPS.S XPH.S XPT.S XPE.S XPD1.S XPB.S XPG.S XRF.G

nmos ANODE XNR_a.D XNR_b.D XNR_c.D XNS.G
pmos ANODE XPS.G
leaf::connect ANODE {pin XRQ R2_0 A} {edge left A}

nmos IBIAS XNB_a.D XNB_b.D XNB_a.G XNB_b.G XNT_a.G XNT_b.G XRF.D
leaf::connect IBIAS {edge left A}
nmos qbias XRF.S XNQ_a.G XNQ_b.G
nmos ibq XNQ_a.D XNQ_b.D
leaf::connect ibq {edge right A}

nmos sense XNS.D XNH.G XND1.G
pmos sense XPS.D XPH.G XPD1.G
nmos high XNH.D XNW.G
pmos high XPH.D XPT.G

nmos timer XNT_a.D XNT_b.D XNF.D XNE.G
pmos timer XPT.D XPE.G
nmos mid XNT_a.S XNT_b.S XNW.D XNF.S
nmos expired XNE.D XNF.G XND2.G XNBF.G
pmos expired XPE.D XPD2.G XPB.G

pmos det_mid XPD1.D XPD2.S
nmos det XND1.D XND2.D
pmos det XPD2.D
leaf::connect det {edge right C}

nmos gate_b XNBF.D XNG.G
pmos gate_b XPB.D XPG.G
nmos rgate XNG.D XNR_a.G XNR_b.G XNR_c.G
pmos rgate XPG.D

# caps over the empty space above the nmos row: the timer cap beside the pmos row,
# the bias caps over the mirror
set plate [leaf::cap XCT [expr {[lindex [leaf::bbox XPT] 2] + 1.0}] $row_p 3.6 3.6]
leaf::connect timer [list m4 {*}[leaf::cap_top $plate w] C]
leaf::connect VSS [list m4 {*}[leaf::cap_bottom $plate sw] A]

set cap_y $row_n
set plate [leaf::cap XCB [lindex [leaf::bbox XNB_a] 0] $cap_y 6 6]
leaf::connect IBIAS [list m4 {*}[leaf::cap_top $plate n] B]
leaf::connect VSS [list m4 {*}[leaf::cap_bottom $plate se] A]
set xcb_right [lindex $plate 2]

set plate [leaf::cap XCF [expr {$xcb_right + 2.6}] $cap_y 10 10]
leaf::connect qbias [list m4 {*}[leaf::cap_top $plate e] B]
leaf::connect VSS [list m4 {*}[leaf::cap_bottom $plate sw] A]

leaf::route
leaf::paint_vias

# port labels on the rails
leaf::port_label VDDHV metal1 [expr {$well_x1 + 0.7}] [expr {$rail_vddhv - 0.3}] [expr {$well_x1 + 1.0}] [expr {$rail_vddhv + 0.3}]
leaf::make_ports {ANODE IBIAS ibq det VDDHV VSS}

save twirlq_frontend
writeall force
gds write twirlq_frontend.gds
