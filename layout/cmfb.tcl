namespace eval cmfb {
    # mirror axis, NMOS and PMOS row centres
    variable axis 15.66
    variable nmos_y 6.4
    variable pmos_y 13.6
    variable pitch 1.78

    # left half from the axis outward: switch, outer net, inner net, NMOS gate, PMOS gate
    variable columns {
        {S4 BP CMC P1 P1B}
        {S2 VBN BP P2 P2B}
        {S1 VCM AP P2 P2B}
        {S3 OUTP AP P1 P1B}
    }
    variable right_names {S4 S8 S2 S6 S1 S5 S3 S7}
    variable swap {AP AN BP BN OUTP OUTN}

    # left-half caps: name, w = l, plate left edge from the axis, top net, bottom net
    variable caps {
        {CCP 5 -14.16 CMC OUTP}
        {CSP 3 -6.06 BP AP}
    }

    # nets brought up to the caps on metal3: net, width
    variable risers {AP 0.4 BP 0.4 OUTP 1.0 CMC 1.0}

    # buses across the axis, and those with a pin on it
    variable across {P2 P1 VSS VCM VBN CMC VDD P1B P2B}
    variable shared {P2 P1 VSS VCM VBN VDD P1B P2B}
}

proc cmfb::both {layer x1 y1 x2 y2} {
    variable axis
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {2 * $axis - $x2}] $y1 [expr {2 * $axis - $x1}] $y2
}

# device placed by the centre of its guard ring
proc cmfb::device {name type x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($x / 0.005) - ($x1 + $x2) / 2}]
    set dy [expr {round($y / 0.005) - ($y1 + $y2) / 2}]
    move e ${dx}i
    move n ${dy}i
    select clear
}

proc cmfb::mim {name size x y flip} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
    if {$flip} {
        select cell $name
        sideways
        set placed [box values]
        move e [expr {round($x / 0.005) - [lindex $placed 0]}]i
        select clear
    }
}

proc cmfb::via1 {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc cmfb::via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc cmfb::draw {} {
    variable axis
    variable nmos_y
    variable pmos_y
    variable pitch
    variable columns
    variable right_names
    variable swap
    variable caps
    variable risers
    variable across
    variable shared

    # metal2 buses by lower edge, all 0.4 um wide
    set bus_y [dict create P2 2.0 P1 3.3 VSS 4.6 \
            VCM [expr {$nmos_y + 1.3}] VBN [expr {$nmos_y + 2.6}] CMC [expr {$nmos_y + 3.4}] \
            AP [expr {$nmos_y + 4.1}] BP [expr {$nmos_y + 4.8}] OUTP [expr {$nmos_y + 5.5}] \
            VDD [expr {$pmos_y + 1.6}] P1B [expr {$pmos_y + 2.9}] P2B [expr {$pmos_y + 4.2}]]
    set bus_left [dict create]
    set bus_right [dict create]

    # switches
    set index 0
    foreach column $columns {
        lassign $column name outer inner nmos_gate pmos_gate
        set x [expr {$axis - $pitch / 2 - $pitch * $index}]
        set mirror_x [expr {2 * $axis - $x}]
        set mirror_name [dict get $right_names $name]
        foreach {instance center} [list $name $x $mirror_name $mirror_x] {
            device ${instance}N nfet_01v8_lvt $center $nmos_y w 0.42 l 0.15 nf 1 guard 1 glc 0 grc 0 topc 0 botc 1
            device ${instance}P pfet_01v8_lvt $center $pmos_y w 0.42 l 0.35 nf 1 guard 1 topc 1 botc 0
        }

        # transmission gate sides, NMOS to PMOS
        foreach {net side} [list $outer -1 $inner 1] {
            set line_x [expr {$x + 0.3 * $side}]
            both metal1 [expr {$line_x - 0.1}] [expr {$nmos_y - 0.055}] [expr {$line_x + 0.1}] [expr {$pmos_y + 0.03}]
            set y [expr {[dict get $bus_y $net] + 0.2}]
            foreach at [list $line_x [expr {2 * $axis - $line_x}]] {
                via1 $at $y
            }
            lappend connections $net $line_x
        }

        # gates down and up to their buses
        foreach {net from to} [list $nmos_gate [expr {$nmos_y - 0.3}] [dict get $bus_y $nmos_gate] \
                $pmos_gate [expr {$pmos_y + 0.3}] [expr {[dict get $bus_y $pmos_gate] + 0.4}]] {
            both metal1 [expr {$x - 0.1}] [expr {min($from, $to)}] [expr {$x + 0.1}] [expr {max($from, $to)}]
            foreach at [list $x [expr {2 * $axis - $x}]] {
                via1 $at [expr {[dict get $bus_y $net] + 0.2}]
            }
            lappend connections $net $x
        }

        # taps between the gate stubs
        foreach {side offset} {-1 0.5 1 0.5} {
            set tap_x [expr {$x + $side * ($offset + 0.085)}]
            both viali [expr {$tap_x - 0.085}] [expr {$nmos_y - 0.925}] [expr {$tap_x + 0.085}] [expr {$nmos_y - 0.755}]
            both viali [expr {$tap_x - 0.085}] [expr {$pmos_y + 0.78}] [expr {$tap_x + 0.085}] [expr {$pmos_y + 0.95}]
        }
        set outer_edge [expr {$index == 3 ? $x - 0.975 : $x - $pitch + 0.35}]
        both metal1 $outer_edge [expr {$nmos_y - 0.955}] [expr {$x - 0.35}] [expr {$nmos_y - 0.725}]
        both metal1 $outer_edge [expr {$pmos_y + 0.75}] [expr {$x - 0.35}] [expr {$pmos_y + 0.98}]
        if {$index == 0} {
            both metal1 [expr {$x + 0.35}] [expr {$nmos_y - 0.955}] $axis [expr {$nmos_y - 0.725}]
            both metal1 [expr {$x + 0.35}] [expr {$pmos_y + 0.75}] $axis [expr {$pmos_y + 0.98}]
        }
        if {$index < 3} {
            set tab_x [expr {$x - $pitch / 2}]
            both metal1 [expr {$tab_x - 0.19}] [dict get $bus_y VSS] [expr {$tab_x + 0.19}] [expr {$nmos_y - 0.725}]
            both metal1 [expr {$tab_x - 0.19}] [expr {$pmos_y + 0.75}] [expr {$tab_x + 0.19}] [expr {[dict get $bus_y VDD] + 0.4}]
            foreach at [list $tab_x [expr {2 * $axis - $tab_x}]] {
                via1 $at [expr {[dict get $bus_y VSS] + 0.2}]
                via1 $at [expr {[dict get $bus_y VDD] + 0.2}]
            }
            lappend connections VSS $tab_x VDD $tab_x

            # NMOS guard rings sit 30 nm apart at this pitch, so their sides carry no contacts and the gap is filled
            set gap_x [expr {$x - 0.905}]
            both psubdiff $gap_x [expr {$nmos_y - 0.925}] [expr {$gap_x + 0.03}] [expr {$nmos_y + 0.925}]
            both locali $gap_x [expr {$nmos_y - 0.925}] [expr {$gap_x + 0.03}] [expr {$nmos_y + 0.925}]
        }
        incr index
    }
    set center_gap [expr {$axis - 0.015}]
    rect psubdiff $center_gap [expr {$nmos_y - 0.925}] [expr {$center_gap + 0.03}] [expr {$nmos_y + 0.925}]
    rect locali $center_gap [expr {$nmos_y - 0.925}] [expr {$center_gap + 0.03}] [expr {$nmos_y + 0.925}]

    # caps and the metal3 risers that feed them
    set pins [dict create]
    foreach cap $caps {
        lassign $cap name size offset top_net bottom_net
        set plate_x [expr {$axis + $offset}]
        set plate_y [expr {$pmos_y + 6.6}]
        mim $name $size $plate_x $plate_y 0
        mim [string map {P N} $name] $size [expr {2 * $axis - $plate_x - $size - 1.86}] $plate_y 1

        foreach {net x top} [list \
                $top_net [expr {$plate_x + 0.2 + $size / 2.0}] [expr {$plate_y + 1.0}] \
                $bottom_net [expr {$plate_x + $size + 1.6}] [expr {$plate_y + 0.5}]] {
            set width [dict get $risers $net]
            set bottom [dict get $bus_y $net]
            both metal3 [expr {$x - $width / 2}] $bottom [expr {$x + $width / 2}] [expr {$pmos_y + 5.4}]
            both via3 [expr {$x - 0.16}] [expr {$pmos_y + 5.04}] [expr {$x + 0.16}] [expr {$pmos_y + 5.36}]
            both metal4 [expr {$x - 0.2}] [expr {$pmos_y + 5.0}] [expr {$x + 0.2}] $top
            foreach at [list $x [expr {2 * $axis - $x}]] {
                via2 $at [expr {$bottom + 0.2}]
            }
            lappend connections $net $x
            if {$width == 1.0} {
                set pin_y [expr {$pmos_y + 2.5}]
                set left [pin metal3 [expr {$x - 0.5}] $pin_y [expr {$x + 0.5}] [expr {$pin_y + 1.0}]]
                set right [pin metal3 [expr {2 * $axis - $x - 0.5}] $pin_y [expr {2 * $axis - $x + 0.5}] [expr {$pin_y + 1.0}]]
                if {$net eq "CMC"} {
                    dict set pins CMC [list $left $right]
                } else {
                    dict set pins $net [list $left]
                    dict set pins [dict get $swap $net] [list $right]
                }
            }
        }
    }

    # buses, shared ones across the axis
    foreach {net x} $connections {
        if {![dict exists $bus_left $net] || $x < [dict get $bus_left $net]} {
            dict set bus_left $net $x
        }
        if {![dict exists $bus_right $net] || $x > [dict get $bus_right $net]} {
            dict set bus_right $net $x
        }
    }
    dict for {net y} $bus_y {
        set x1 [expr {[dict get $bus_left $net] - 0.5}]
        set x2 [expr {$net in $across ? $axis : [dict get $bus_right $net] + 0.5}]
        both metal2 $x1 $y $x2 [expr {$y + 0.4}]
    }

    # axis pins of the shared nets
    foreach net $shared {
        set y [expr {[dict get $bus_y $net] + 0.2}]
        via2 $axis $y
        set pin_rect [pin metal3 [expr {$axis - 0.5}] [expr {$y - 0.5}] [expr {$axis + 0.5}] [expr {$y + 0.5}]]
        rect {*}$pin_rect
        dict set pins $net [list $pin_rect]
    }

    dict set pins bbox [list 0 0 [format %.3f [expr {2 * $axis}]] [format %.3f [expr {$pmos_y + 13.5}]]]
    return $pins
}
