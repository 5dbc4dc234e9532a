# twirlq_shifter: det on the VDDHV swing to clkt on VDD
# Run by make from a fresh folder under build/, with the kit's magicrc.

drc off
load twirlq_shifter -silent

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Vias go in last, because metal painted over a contact can replace it.
set vias {}
proc via {layer x y} {
    lappend ::vias [list $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
}

proc place {x y} {
    box values $x $y $x $y
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

set width 11.2
set height 11.0

# rows: nmos gate contacts on one line, pmos gate contacts on another
set gate_n 3.6
set gate_p 5.8
set track [expr {($gate_n + $gate_p) / 2}]
set drain_n [expr {$gate_n - 0.55}]
set drain_p [expr {$gate_p + 0.6}]
set rail_vss 0.5
set rail_vdd 10.1

set n_opts {topc 1 botc 0 guard 0}
set p_opts {topc 0 botc 1 guard 0}

# Gate x of each stage. The thin-oxide stages keep 1.6 um clear of the input
# stage's thick oxide.
set g1 1.46
set g2 5.405
set g3 7.415
set g4 9.425

# input inverter, thick oxide, the pmos as two fingers
place [expr {$g1 - 0.565}] [expr {$gate_n + 0.15 - 1.55}]
magic::gencell sg13g2::sg13_hv_nmos MN1 w 1 l 0.45 {*}$n_opts
place [expr {$g1 - 1.16}] [expr {$gate_p - 0.4}]
magic::gencell sg13g2::sg13_hv_pmos MP1 w 2.5 l 0.4 nf 2 {*}$p_opts

# clock buffer, thin oxide
foreach {nmos pmos gate wn wp} [list MN2 MP2 $g2 1 0.5  MN3 MP3 $g3 1 1.6  MN4 MP4 $g4 2 3.2] {
    place [expr {$gate - 0.405}] [expr {$gate_n + 0.15 - $wn - 0.55}]
    magic::gencell sg13g2::sg13_lv_nmos $nmos w $wn l 0.13 {*}$n_opts
    set extra [expr {$wp < 0.6 ? {gate_to_polycont 0.4} : {}}]
    place [expr {$gate - 0.715}] [expr {$gate_p - 0.15}]
    magic::gencell sg13g2::sg13_lv_pmos $pmos w $wp l 0.13 {*}$p_opts {*}$extra
}

# ptap rail on VSS, ntap rail on VDD in one well over the pmos row
rect psd 0.05 [expr {$rail_vss - 0.3}] [expr {$width - 0.05}] [expr {$rail_vss + 0.3}]
rect psc 0.3 [expr {$rail_vss - 0.15}] [expr {$width - 0.3}] [expr {$rail_vss + 0.15}]
rect m1 0 [expr {$rail_vss - 0.3}] $width [expr {$rail_vss + 0.3}]
rect nwell 0 [expr {$gate_p - 0.4}] $width $height
rect nsd 0.7 [expr {$rail_vdd - 0.3}] [expr {$width - 0.7}] [expr {$rail_vdd + 0.3}]
rect nsc 1.0 [expr {$rail_vdd - 0.15}] [expr {$width - 1.0}] [expr {$rail_vdd + 0.15}]
rect m1 0 [expr {$rail_vdd - 0.3}] $width [expr {$rail_vdd + 0.3}]

# sources to the rails, with Metal3 over each Metal1 rail for the ports
set sources_n [list [expr {$g1 - 0.415}] [expr {$g2 - 0.255}] [expr {$g3 - 0.255}] [expr {$g4 - 0.255}]]
foreach x $sources_n {
    rect m2 [expr {$x - 0.1}] [expr {$rail_vss - 0.15}] [expr {$x + 0.1}] [expr {$drain_n - 0.2}]
    via via1 $x $rail_vss
    via via2 $x $rail_vss
}
set sources_p [list [expr {$g1 - 0.39}] [expr {$g1 + 1.17}] [expr {$g2 - 0.255}] [expr {$g3 - 0.255}] [expr {$g4 - 0.255}]]
foreach x $sources_p {
    rect m2 [expr {$x - 0.1}] [expr {$drain_p + 0.2}] [expr {$x + 0.1}] [expr {$rail_vdd + 0.15}]
    via via1 $x $rail_vdd
    via via2 $x $rail_vdd
}
pin VSS 4 m3 0 0 $width [expr {$rail_vss + 0.5}]
pin VDD 3 m3 0 [expr {$rail_vdd - 0.3}] $width $height

# gates: nmos contact up to pmos contact, and a Metal2 jog to the left for the
# via to Metal3, which keeps that via clear of the stage's own drain column
foreach gate [list $g1 $g2 $g3 $g4] {
    rect m2 [expr {$gate - 0.1}] $gate_n [expr {$gate + 0.1}] $gate_p
    rect m2 [expr {$gate - 0.645}] [expr {$track - 0.13}] $gate [expr {$track + 0.13}]
    via via2 [expr {$gate - 0.5}] $track
}
rect m2 [expr {$g1 - 0.13}] [expr {$gate_p - 0.145}] [expr {$g1 + 0.91}] [expr {$gate_p + 0.145}]

# drains: one Metal3 column per stage from the nmos drain to the pmos drain
set x [expr {$g1 + 0.4}]
rect m3 [expr {$x - 0.11}] [expr {$drain_n - 0.145}] [expr {$x + 0.115}] [expr {$drain_p + 0.145}]
via via2 [expr {$g1 + 0.415}] $drain_n
via via2 [expr {$g1 + 0.39}] $drain_p
foreach gate [list $g2 $g3 $g4] {
    set x [expr {$gate + 0.255}]
    rect m3 [expr {$x - 0.1}] [expr {$drain_n - 0.145}] [expr {$x + 0.1}] [expr {$drain_p + 0.145}]
    via via2 $x $drain_n
    via via2 $x $drain_p
}

# the narrow pmos has too little Metal2 on its drain
rect m2 [expr {$g2 + 0.155}] $drain_p [expr {$g2 + 0.355}] [expr {$drain_p + 0.6}]

# stage to stage along the track
pin det 1 m3 0 [expr {$track - 0.25}] [expr {$g1 - 0.355}] [expr {$track + 0.25}]
rect m3 [expr {$g1 + 0.29}] [expr {$track - 0.1}] [expr {$g2 - 0.355}] [expr {$track + 0.1}]
rect m3 [expr {$g2 + 0.155}] [expr {$track - 0.1}] [expr {$g3 - 0.355}] [expr {$track + 0.1}]
rect m3 [expr {$g3 + 0.155}] [expr {$track - 0.1}] [expr {$g4 - 0.355}] [expr {$track + 0.1}]
rect m3 [expr {$g4 + 0.155}] [expr {$track - 0.1}] $width [expr {$track + 0.1}]
pin clkt 2 m3 [expr {$width - 0.6}] [expr {$track - 0.25}] $width [expr {$track + 0.25}]

foreach item $vias {
    rect {*}$item
}

save twirlq_shifter
writeall force
gds write twirlq_shifter.gds
quit -noprompt
