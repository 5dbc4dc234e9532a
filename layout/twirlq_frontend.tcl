# twirlq_frontend: SPAD quench, hold-off timer and recharge on VDDHV
# Run by make from a fresh folder under build/, with the kit's magicrc.

drc off
load twirlq_frontend -silent

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Vias go in last, because metal painted over a contact can replace it.
set vias {}
proc via {layer x y {half 0.1}} {
    lappend ::vias [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# via2 and via3 stacked on a Metal2 strip, with a Metal3 pad between
proc up_to_m4 {x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via2 $x $y
    via via3 $x $y
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

set width 60.4
set height 18.4

# rails, tracks and rows, bottom to top
set rail_vss 0.5
set track_anode 1.5
set track_ibq 2.1
set track_ibias 2.7
set track_qbias 3.3
set track_low 4.6
set track_mid 4.6
set track_timer 6.0
set gate_n 8.6
set drain_n [expr {$gate_n - 0.55}]
set bus [expr {$gate_n + 0.45}]
set track_b1 [expr {$gate_n + 0.9}]
set track_b2 [expr {$gate_n + 1.5}]
set track_b3 [expr {$gate_n + 2.1}]
set gate_p [expr {$gate_n + 2.7}]
set drain_p [expr {$gate_p + 0.55}]
set track_det 14.9
set rail_vddhv 16.2

# nmos row, gate contacts on one line at the top; strips named by the net on them
set n_opts {topc 1 botc 0 guard 0}
set x 5.2
foreach {name w l left right} {
    XNR_a 4 0.45 ANODE VSS      XNR_b 4 0.45 ANODE VSS     XNR_c 3 0.45 ANODE VSS
    XNG 3 0.45 rgate VSS        XNBF 0.6 0.45 gate_b VSS   XND2 0.3 0.45 det VSS
    XND1 0.3 0.45 det VSS       XNS 0.6 0.45 sense VSS     XNH 0.6 0.45 high VSS
    XNW 4 0.45 mid VSS          XNE 0.6 0.45 expired VSS   XNF 0.6 0.45 timer mid
    XNT_a 4.2 1 mid timer       XNT_b 4.2 1 timer mid
    XNB_a 4 2 IBIAS VSS         XNB_b 4 2 IBIAS VSS
    XNQ_a 4 2 ibq VSS           XNQ_b 4 2 ibq VSS
    XRF 0.3 10 IBIAS qbias
} {
    set extra [expr {$w < 0.6 && $l < 1 ? {gate_to_polycont 0.4} : {}}]
    set tall [expr {$w + 0.55 + ($extra eq {} ? 0 : 0.18)}]
    box values $x [expr {$gate_n + 0.15 - $tall}] $x [expr {$gate_n + 0.15 - $tall}]
    magic::gencell sg13g2::sg13_hv_nmos $name w $w l $l {*}$n_opts {*}$extra
    set gate($name) [expr {$x + 0.34 + $l / 2.0}]
    set pad($name) [expr {max(0.1, $l / 2.0 - 0.11)}]
    set strip($name,$left) [expr {$x + 0.15}]
    set strip($name,$right) [expr {$x + $l + 0.53}]
    set x [expr {$x + $l + 0.68 + 0.9}]
}

# pmos row over the nmos that shares its gate, gate contacts on one line at the bottom
set p_opts {topc 0 botc 1 guard 0}
foreach {name w partner left right} {
    XPG 2.5 XNG rgate VDDHV     XPB 1.5 XNBF gate_b VDDHV
    XPD2 1 XND2 det det_mid     XPD1 1 XND1 det_mid VDDHV
    XPS 0.3 XNS sense VDDHV     XPH 0.6 XNH high VDDHV
    XPT 2 XNW timer VDDHV       XPE 0.6 XNE expired VDDHV
} {
    set x [expr {$gate($partner) - 1.16}]
    if {$w < 0.6} {
        box values $x [expr {$gate_p - 0.22}] $x [expr {$gate_p - 0.22}]
        magic::gencell sg13g2::sg13_hv_pmos $name w $w l 0.4 {*}$p_opts gate_to_polycont 0.4
    } else {
        box values $x [expr {$gate_p - 0.4}] $x [expr {$gate_p - 0.4}]
        magic::gencell sg13g2::sg13_hv_pmos $name w $w l 0.4 {*}$p_opts
    }
    set strip($name,$left) [expr {$x + 0.77}]
    set strip($name,$right) [expr {$x + 1.55}]
}

# quench resistor, four 17 um segments in series from ANODE to VSS, all at the left
set res_x 0.6
set res_y 0.3
box values $res_x $res_y $res_x $res_y
magic::gencell sg13g2::rhigh XRQ w 0.5 l 17 nx 4 bar 0 guard 0
set res_top [expr {$res_y + 17.71}]
set res_bottom [expr {$res_y + 0.15}]
foreach {index x1 x2 y} [list 0 0.25 1.23 $res_top  1 1.23 2.21 $res_bottom  2 2.21 3.19 $res_top] {
    rect m2 [expr {$res_x + $x1 - 0.18}] [expr {$y - 0.15}] [expr {$res_x + $x2 + 0.18}] [expr {$y + 0.15}]
}

# substrate ties on VSS along the bottom, well ties on VDDHV along the top of the well
set ties_x 4.6
# The thick oxide drawn around the tie diffusion reaches 0.27 um past it, so the
# diffusion stays that far inside the cell.
rect hvpsd $ties_x [expr {$rail_vss - 0.23}] [expr {$width - 0.3}] [expr {$rail_vss + 0.23}]
rect hvpsc [expr {$ties_x + 0.3}] [expr {$rail_vss - 0.15}] [expr {$width - 0.6}] [expr {$rail_vss + 0.15}]
rect m1 $ties_x [expr {$rail_vss - 0.3}] $width [expr {$rail_vss + 0.3}]

set well_x1 [expr {$gate(XNG) - 1.36}]
set well_x2 [expr {$gate(XNE) + 1.36}]
rect nwell $well_x1 [expr {$gate_p - 0.4}] $well_x2 [expr {$rail_vddhv + 1.0}]
rect hvnsd [expr {$well_x1 + 0.7}] [expr {$rail_vddhv - 0.3}] [expr {$well_x2 - 0.7}] [expr {$rail_vddhv + 0.3}]
rect hvnsc [expr {$well_x1 + 1.0}] [expr {$rail_vddhv - 0.15}] [expr {$well_x2 - 1.0}] [expr {$rail_vddhv + 0.15}]
rect m1 $well_x1 [expr {$rail_vddhv - 0.3}] $well_x2 [expr {$rail_vddhv + 0.3}]

# The narrowest devices have too little Metal1 on their contacts.
foreach name {XND2 XND1} {
    foreach xd [list $strip($name,det) $strip($name,VSS)] {
        rect m1 [expr {$xd - 0.13}] [expr {$drain_n - 0.45}] [expr {$xd + 0.13}] [expr {$drain_n + 0.05}]
    }
}
foreach xd [list $strip(XRF,IBIAS) $strip(XRF,qbias)] {
    rect m1 [expr {$xd - 0.13}] [expr {$drain_n - 0.25}] [expr {$xd + 0.13}] [expr {$drain_n + 0.25}]
}
foreach xd [list $strip(XPS,sense) $strip(XPS,VDDHV)] {
    rect m1 [expr {$xd - 0.13}] [expr {$drain_p - 0.05}] [expr {$xd + 0.13}] [expr {$drain_p + 0.45}]
}

# VSS: nmos sources and the resistor's end down to the rail
foreach name {XNR_a XNR_b XNR_c XNG XNBF XND2 XND1 XNS XNH XNW XNE XNB_a XNB_b XNQ_a XNQ_b} {
    set xs $strip($name,VSS)
    rect m2 [expr {$xs - 0.1}] [expr {$rail_vss - 0.15}] [expr {$xs + 0.1}] $drain_n
    via via1 $xs $rail_vss
    via via2 $xs $rail_vss
}
rect m2 [expr {$res_x + 3.19 - 0.18}] [expr {$res_bottom - 0.15}] [expr {$ties_x + 0.5}] [expr {$res_bottom + 0.15}]
via via1 [expr {$ties_x + 0.35}] $rail_vss
pin VSS 6 m3 $ties_x 0 $width [expr {$rail_vss + 0.5}]

# VDDHV: pmos sources up to the rail
foreach name {XPG XPB XPD1 XPS XPH XPT XPE} {
    set xs $strip($name,VDDHV)
    rect m2 [expr {$xs - 0.1}] $drain_p [expr {$xs + 0.1}] [expr {$rail_vddhv + 0.15}]
    via via1 $xs $rail_vddhv
    via via2 $xs $rail_vddhv
}
pin VDDHV 5 m3 $ties_x [expr {$rail_vddhv - 0.3}] $width $height

# ANODE: resistor end, recharge switch drains and the sense gates
set xr [expr {$res_x + 0.25}]
rect m3 [expr {$xr - 0.1}] [expr {$res_bottom - 0.15}] [expr {$xr + 0.1}] $track_anode
via via2 $xr $res_bottom
rect m2 [expr {$xr - 0.25}] [expr {$res_bottom - 0.2}] [expr {$xr + 0.18}] [expr {$res_bottom + 0.2}]
pin ANODE 1 m3 0 [expr {$track_anode - 0.25}] 0.8 [expr {$track_anode + 0.25}]
rect m3 0 [expr {$track_anode - 0.1}] [expr {$gate(XNS) + 0.145}] [expr {$track_anode + 0.1}]
foreach name {XNR_a XNR_b XNR_c} {
    set xd $strip($name,ANODE)
    rect m2 [expr {$xd - 0.1}] [expr {$track_anode - 0.15}] [expr {$xd + 0.1}] $drain_n
    via via2 $xd $track_anode
}
# The gate column drops through XNS between its strips, 0.215 um from each.
rect m2 [expr {$gate(XNS) - 0.1}] [expr {$track_anode - 0.15}] [expr {$gate(XNS) + 0.1}] $gate_p
via via2 $gate(XNS) $track_anode

# gates shared by an nmos and the pmos above it
foreach name {XNG XNBF XND2 XND1 XNH XNW XNE} {
    rect m2 [expr {$gate($name) - 0.1}] $gate_n [expr {$gate($name) + 0.1}] $gate_p
}

# drains that an nmos and the pmos above it share, on Metal4 columns
foreach {nmos pmos net} {XNG XPG rgate  XNBF XPB gate_b  XNS XPS sense  XNH XPH high  XNE XPE expired} {
    set xn $strip($nmos,$net)
    set xp $strip($pmos,$net)
    rect m2 [expr {$xn - 0.1}] [expr {$drain_n - 0.75}] [expr {$xn + 0.1}] $drain_n
    rect m2 [expr {$xp - 0.1}] $drain_p [expr {$xp + 0.1}] [expr {$drain_p + 0.6}]
    up_to_m4 $xn $drain_n
    up_to_m4 $xp $drain_p
    rect m4 [expr {$xn - 0.1}] [expr {$drain_n - 0.25}] [expr {$xp + 0.1}] [expr {$drain_p + 0.25}]
}

# rgate: the three recharge gates on a Metal2 bus, over to the rgate column
rect m2 [expr {$gate(XNR_a) - 0.1}] [expr {$bus - 0.1}] [expr {$gate(XNR_c) + 0.25}] [expr {$bus + 0.1}]
foreach name {XNR_a XNR_b XNR_c} {
    rect m2 [expr {$gate($name) - $pad($name)}] $gate_n [expr {$gate($name) + $pad($name)}] [expr {$bus + 0.1}]
}
rect m3 [expr {$gate(XNR_c) - 0.145}] [expr {$bus - 0.1}] [expr {$strip(XNG,rgate) + 0.15}] [expr {$bus + 0.1}]
via via2 $gate(XNR_c) $bus
via via3 $strip(XNG,rgate) $bus

# gate_b
rect m3 [expr {$gate(XNG) - 0.145}] [expr {$track_b1 - 0.1}] [expr {$strip(XNBF,gate_b) + 0.15}] [expr {$track_b1 + 0.1}]
via via2 $gate(XNG) $track_b1
via via3 $strip(XNBF,gate_b) $track_b1

# expired: detection, recharge and timer-snap gates
rect m2 [expr {$gate(XNF) - 0.1}] $gate_n [expr {$gate(XNF) + 0.1}] [expr {$track_b2 + 0.15}]
rect m3 [expr {$gate(XNBF) - 0.145}] [expr {$track_b2 - 0.1}] [expr {$gate(XNF) + 0.145}] [expr {$track_b2 + 0.1}]
foreach name {XNBF XND2 XNF} {
    via via2 $gate($name) $track_b2
}
via via3 $strip(XNE,expired) $track_b2

# sense
rect m3 [expr {$gate(XND1) - 0.145}] [expr {$track_b3 - 0.1}] [expr {$gate(XNH) + 0.145}] [expr {$track_b3 + 0.1}]
via via2 $gate(XND1) $track_b3
via via2 $gate(XNH) $track_b3
via via3 $strip(XNS,sense) $track_b3

# high
rect m3 [expr {$strip(XNH,high) - 0.15}] [expr {$track_b1 - 0.1}] [expr {$gate(XNW) + 0.145}] [expr {$track_b1 + 0.1}]
via via3 $strip(XNH,high) $track_b1
via via2 $gate(XNW) $track_b1

# det: the two nmos drains joined low in the row, a Metal4 column up past the
# pmos drain to a Metal3 track that leaves at the right edge
foreach name {XND2 XND1} {
    set xd $strip($name,det)
    rect m2 [expr {$xd - 0.1}] [expr {$track_low - 0.15}] [expr {$xd + 0.1}] $drain_n
}
rect m3 [expr {$strip(XND2,det) - 0.15}] [expr {$track_low - 0.1}] [expr {$strip(XND1,det) + 0.145}] [expr {$track_low + 0.1}]
via via2 $strip(XND2,det) $track_low
via via3 $strip(XND2,det) $track_low
via via2 $strip(XND1,det) $track_low
set xp $strip(XPD2,det)
rect m2 [expr {$xp - 0.1}] $drain_p [expr {$xp + 0.1}] [expr {$drain_p + 0.6}]
up_to_m4 $xp $drain_p
rect m4 [expr {$strip(XND2,det) - 0.1}] [expr {$track_low - 0.25}] [expr {$xp + 0.1}] [expr {$track_det + 0.15}]
via via3 $xp $track_det
rect m3 [expr {$xp - 0.15}] [expr {$track_det - 0.1}] $width [expr {$track_det + 0.1}]
pin det 4 m3 [expr {$width - 0.6}] [expr {$track_det - 0.25}] $width [expr {$track_det + 0.25}]

# det_mid between the series pmos
rect m2 [expr {$strip(XPD2,det_mid) - 0.1}] [expr {$drain_p - 0.15}] [expr {$strip(XPD1,det_mid) + 0.1}] [expr {$drain_p + 0.15}]

# Hold-off timer. Every wire on the timer node adds to the hold-off, so the node
# stays inside the cluster: XNF and XNT in the row below XPT and XPE, XCT just
# under them. Metal3 joins the nmos drains in the row, the gate column drops
# through XNE to it, and a short Metal3 run in the gate channel takes XPT's drain.
# The mid track runs 1.4 um below, clear of the timer track.
set xd $strip(XNF,timer)
rect m2 [expr {$xd - 0.1}] [expr {$track_timer - 0.15}] [expr {$xd + 0.1}] $drain_n
set xd $strip(XNF,mid)
rect m2 [expr {$xd - 0.1}] [expr {$track_mid - 0.15}] [expr {$xd + 0.1}] $drain_n
rect m2 [expr {$gate(XNE) - 0.1}] [expr {$track_timer - 0.15}] [expr {$gate(XNE) + 0.1}] $gate_n
rect m3 [expr {$gate(XNE) - 0.145}] [expr {$track_timer - 0.1}] [expr {$strip(XNT_b,timer) + 0.145}] [expr {$track_timer + 0.1}]
foreach xd [list $gate(XNE) $strip(XNF,timer) $strip(XNT_a,timer) $strip(XNT_b,timer)] {
    via via2 $xd $track_timer
}
set xp $strip(XPT,timer)
rect m2 [expr {$xp - 0.1}] $drain_p [expr {$xp + 0.1}] [expr {$drain_p + 0.6}]
rect m3 [expr {$xp - 0.1}] [expr {$track_b3 - 0.1}] [expr {$xp + 0.1}] [expr {$drain_p + 0.145}]
via via2 $xp $drain_p
rect m3 [expr {$xp - 0.1}] [expr {$track_b3 - 0.1}] [expr {$gate(XNE) + 0.145}] [expr {$track_b3 + 0.1}]
via via2 $gate(XNE) $track_b3

# mid, the timer switch node
rect m3 [expr {$strip(XNW,mid) - 0.145}] [expr {$track_mid - 0.1}] [expr {$strip(XNT_b,mid) + 0.145}] [expr {$track_mid + 0.1}]
foreach xd [list $strip(XNW,mid) $strip(XNF,mid) $strip(XNT_a,mid) $strip(XNT_b,mid)] {
    via via2 $xd $track_mid
}

# IBIAS: diode and timer mirror gates on a Metal2 bus, dropped to the track from the left edge
rect m2 [expr {$gate(XNT_a) - 0.1}] [expr {$bus - 0.1}] [expr {$gate(XNB_b) + 0.1}] [expr {$bus + 0.1}]
foreach name {XNT_a XNT_b XNB_a XNB_b} {
    rect m2 [expr {$gate($name) - $pad($name)}] $gate_n [expr {$gate($name) + $pad($name)}] [expr {$bus + 0.1}]
}
rect m3 [expr {$gate(XNB_a) - 0.1}] [expr {$track_ibias - 0.1}] [expr {$gate(XNB_a) + 0.1}] [expr {$bus + 0.145}]
via via2 $gate(XNB_a) $bus
pin IBIAS 2 m3 0 [expr {$track_ibias - 0.25}] 0.8 [expr {$track_ibias + 0.25}]
rect m3 0 [expr {$track_ibias - 0.1}] [expr {$strip(XRF,IBIAS) + 0.145}] [expr {$track_ibias + 0.1}]
foreach name {XNB_a XNB_b XRF} {
    set xd $strip($name,IBIAS)
    rect m2 [expr {$xd - 0.1}] [expr {$track_ibias - 0.15}] [expr {$xd + 0.1}] [expr {$drain_n + 0.2}]
    via via2 $xd $track_ibias
}

# qbias: filter channel to the ibq mirror gates
rect m2 [expr {$gate(XNQ_a) - 0.25}] [expr {$bus - 0.1}] [expr {$gate(XNQ_b) + 0.1}] [expr {$bus + 0.1}]
foreach name {XNQ_a XNQ_b} {
    rect m2 [expr {$gate($name) - $pad($name)}] $gate_n [expr {$gate($name) + $pad($name)}] [expr {$bus + 0.1}]
}
rect m3 [expr {$gate(XNQ_a) - 0.1}] [expr {$track_qbias - 0.1}] [expr {$gate(XNQ_a) + 0.1}] [expr {$bus + 0.145}]
via via2 $gate(XNQ_a) $bus
rect m3 [expr {$gate(XNQ_a) - 0.1}] [expr {$track_qbias - 0.1}] [expr {$strip(XRF,qbias) + 0.145}] [expr {$track_qbias + 0.1}]
set xd $strip(XRF,qbias)
rect m2 [expr {$xd - 0.1}] [expr {$track_qbias - 0.15}] [expr {$xd + 0.1}] [expr {$drain_n + 0.2}]
via via2 $xd $track_qbias

# ibq out at the right edge
rect m3 [expr {$strip(XNQ_a,ibq) - 0.145}] [expr {$track_ibq - 0.1}] $width [expr {$track_ibq + 0.1}]
foreach name {XNQ_a XNQ_b} {
    set xd $strip($name,ibq)
    rect m2 [expr {$xd - 0.1}] [expr {$track_ibq - 0.15}] [expr {$xd + 0.1}] $drain_n
    via via2 $xd $track_ibq
}
pin ibq 3 m3 [expr {$width - 0.6}] [expr {$track_ibq - 0.25}] $width [expr {$track_ibq + 0.25}]

# XRF gate to VDDHV
rect m2 [expr {$gate(XRF) - 0.1}] $gate_n [expr {$gate(XRF) + 0.1}] [expr {$rail_vddhv + 0.15}]
via via2 $gate(XRF) $rail_vddhv

# MIM caps: the plate is Metal5 on the bottom terminal, the top terminal comes out
# on a TopMetal1 strap to a Metal5 island with vias down to Metal3.
proc cap {name x y size} {
    box values $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w $size l $size
}

# XCT under the timer nmos, on the VSS rail, island to the north on the timer track
set plate [expr {3.6 + 1.2}]
set ccx [expr {($strip(XNF,timer) + $strip(XNT_a,timer)) / 2}]
set cx [expr {$ccx - $plate / 2}]
set cy [expr {$track_timer - 1.2 - $plate}]
cap XCT $cx $cy 3.6
rect m6 [expr {$ccx - 0.82}] [expr {$cy + $plate / 2}] [expr {$ccx + 0.82}] [expr {$cy + $plate + 3.0}]
rect m5 [expr {$ccx - 0.6}] [expr {$cy + $plate + 0.8}] [expr {$ccx + 0.6}] [expr {$cy + $plate + 2.8}]
via via5 $ccx [expr {$cy + $plate + 2.2}] 0.31
rect m4 [expr {$ccx - 0.15}] [expr {$track_timer - 0.25}] [expr {$ccx + 0.15}] [expr {$track_timer + 0.25}]
via via4 $ccx $track_timer
via via3 $ccx $track_timer
set xv [expr {$cx + 0.3}]
rect m4 [expr {$xv - 0.15}] [expr {$cy + 0.1}] [expr {$xv + 0.15}] [expr {$rail_vss + 0.25}]
via via4 $xv [expr {$cy + 0.3}]
via via3 $xv [expr {$rail_vss + 0.05}]

# XCB over the diode pair, island to the south on the IBIAS track
set plate [expr {6 + 1.2}]
set cx [expr {$strip(XNB_a,IBIAS) - 0.45}]
set cy [expr {$track_ibias + 1.2}]
cap XCB $cx $cy 6
set ccx [expr {$cx + $plate / 2}]
rect m6 [expr {$ccx - 0.82}] [expr {$cy - 3.0}] [expr {$ccx + 0.82}] [expr {$cy + $plate / 2}]
rect m5 [expr {$ccx - 0.6}] [expr {$cy - 2.8}] [expr {$ccx + 0.6}] [expr {$cy - 0.8}]
via via5 $ccx [expr {$cy - 2.2}] 0.31
rect m4 [expr {$ccx - 0.15}] [expr {$track_ibias - 0.25}] [expr {$ccx + 0.15}] [expr {$track_ibias + 0.25}]
via via4 $ccx $track_ibias
via via3 $ccx $track_ibias
set xv [expr {$cx + 0.3}]
set yv [expr {$cy + 0.3}]
rect m4 [expr {$xv - 0.1}] [expr {$rail_vss - 0.25}] [expr {$xv + 0.1}] [expr {$yv + 0.15}]
via via4 $xv $yv
via via3 $xv $rail_vss

# XCF over the ibq pair and the filter channel, island to the south on the qbias track
set plate [expr {10 + 1.2}]
set cx [expr {$strip(XNQ_a,ibq) + 0.15}]
set cy [expr {$track_qbias + 1.2}]
cap XCF $cx $cy 10
set ccx [expr {$cx + $plate / 2}]
rect m6 [expr {$ccx - 0.82}] [expr {$cy - 3.0}] [expr {$ccx + 0.82}] [expr {$cy + $plate / 2}]
rect m5 [expr {$ccx - 0.6}] [expr {$cy - 2.8}] [expr {$ccx + 0.6}] [expr {$cy - 0.8}]
via via5 $ccx [expr {$cy - 2.2}] 0.31
rect m4 [expr {$ccx - 0.15}] [expr {$track_qbias - 0.25}] [expr {$ccx + 0.15}] [expr {$track_qbias + 0.25}]
via via4 $ccx $track_qbias
via via3 $ccx $track_qbias
set xv [expr {$cx + $plate - 0.3}]
set yv [expr {$cy + 0.3}]
rect m4 [expr {$xv - 0.1}] [expr {$rail_vss - 0.25}] [expr {$xv + 0.1}] [expr {$yv + 0.15}]
via via4 $xv $yv
via via3 $xv $rail_vss

foreach item $vias {
    rect {*}$item
}

save twirlq_frontend
writeall force
gds write twirlq_frontend.gds
quit -noprompt
