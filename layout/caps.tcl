namespace eval caps {
    # unit tile and pitch
    # metal3 of a plate keeps 1.34 um from every other plate's capm (capm.11), which sets both pitches
    variable pitch_x 8.0
    variable pitch_y 10.3
    variable tile_w 6.71
    variable tile_h 5.25

    # left dummy column, trunks to its left
    variable x0 12.8
    variable y_bottom_dummy 11.65

    # groups: A Cs1 P, B Cs1 N, C Cf1 P, D Cf1 N
    # left half of each row (columns 0 to 2), mirrored on the right with P and N swapped
    variable rows {{C A C} {D B D} {C A C} {D B D}}

    variable top_net {A TOPP B TOPN C VGP D VGN}
    variable bottom_net {A VINP B VINN C V1P D V1N}
    variable swap {TOPP TOPN TOPN TOPP VINP VINN VINN VINP VGP VGN VGN VGP V1P V1N V1N V1P}

    # channel slots, 0.34 um wide at 0.64 um pitch inside the metal3 band that capm.11 leaves
    variable slot_w 0.34
    variable slot_pitch 0.64

    # trunk slots at each side, innermost first, top plates and bottom plates split by VSS
    variable trunks {VGN TOPN VGP TOPP VSS V1N V1P VINN VINP}
    # crossing lines under the array, bottom up, each group reading the same from either end with P and N swapped
    variable line_order {VSS V1N VINN VINP V1P VSS VGN TOPN TOPP VGP VSS}
    # pins on risers from the crossing lines, as offsets from the axis on the P side
    variable risers {VGP 5.0 V1P 7.75}

    variable width 0
}

proc caps::both {layer x1 y1 x2 y2} {
    variable width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

proc caps::unit {name x y flip} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 4.85 l 4.85
    # sideways turns the cell about its own centre, so it is moved back onto its tile
    if {$flip} {
        select cell $name
        sideways
        set placed [box values]
        set step [expr {round($x / 0.005) - [lindex $placed 0]}]
        move e ${step}i
        select clear
    }
}

proc caps::tile_x {column} {
    variable x0
    variable pitch_x
    return [expr {$x0 + ($column + 1) * $pitch_x}]
}

proc caps::tile_y {row} {
    variable y_bottom_dummy
    variable pitch_y
    return [expr {$y_bottom_dummy + (4 - $row) * $pitch_y}]
}

# lower edge of a slot, counted from the top, in the channel just above a row
proc caps::slot_y {row slot} {
    variable slot_w
    variable slot_pitch
    set high [expr {[tile_y $row] + 9.16}]
    return [expr {$high - 0.255 - $slot_w - $slot * $slot_pitch}]
}

proc caps::trunk_x {net} {
    variable trunks
    variable x0
    return [expr {$x0 - 1.0 - 1.4 * [lsearch $trunks $net]}]
}

# lower edge of a crossing line, by its net or its index
proc caps::line_y {line} {
    variable line_order
    set index [expr {[string is integer $line] ? $line : [lsearch $line_order $line]}]
    if {$index == 0} {
        return 3.3
    }
    return [expr {4.05 + 0.64 * ($index - 1)}]
}

# metal3 to metal4 at a centre point, inside wires of the slot width
proc caps::via {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc caps::draw {} {
    variable width
    variable rows
    variable top_net
    variable bottom_net
    variable swap
    variable trunks
    variable line_order
    variable risers
    variable slot_w
    variable tile_w
    variable tile_h
    variable x0

    set width [expr {[tile_x 6] + $tile_w + $x0}]

    # active units, right half flipped
    set index 0
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            unit unit[incr index] [tile_x $column] [tile_y $row] [expr {$column > 2}]
        }
    }

    # dummy ring
    for {set column -1} {$column <= 6} {incr column} {
        foreach row {-1 4} {
            unit dummy[incr index] [tile_x $column] [tile_y $row] [expr {$column > 2}]
        }
    }
    for {set row 0} {$row < 4} {incr row} {
        foreach column {-1 6} {
            unit dummy[incr index] [tile_x $column] [tile_y $row] [expr {$column > 2}]
        }
    }

    # dummy plates shorted and tied in a ring
    set ring_bottom [tile_y 4]
    set ring_top [expr {[tile_y -1] + $tile_h}]
    for {set column -1} {$column <= 2} {incr column} {
        foreach row {-1 0 1 2 3 4} {
            if {$column >= 0 && $row >= 0 && $row <= 3} continue
            set x [tile_x $column]
            set y [tile_y $row]
            both metal4 [expr {$x + 4.5}] [expr {$y + 2.4}] [expr {$x + 6.5}] [expr {$y + 2.85}]
        }
    }
    set x [tile_x -1]
    both metal4 [expr {$x + 6.21}] [expr {$ring_bottom + 0.06}] [expr {$x + 6.69}] [expr {$ring_top - 0.06}]
    foreach row {-1 4} {
        set y [tile_y $row]
        rect metal3 $x $y [expr {$width - $x}] [expr {$y + $tile_h}]
    }
    set vss_pin [pin metal3 $x $ring_top [expr {$width - $x}] [expr {$ring_top + 1.0}]]
    rect {*}$vss_pin

    # Even rows reach up for their top plates and down for their bottom plates, odd rows
    # the other way round, so every channel carries plates of one kind only.
    set tracks [dict create]
    set crossings [dict create]
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column <= 2} {incr column} {
            set group [lindex $rows $row $column]
            set x [tile_x $column]
            set y [tile_y $row]
            set near [expr {$group in {A B}}]
            foreach kind {top bottom} {
                set up [expr {($row % 2 == 0) == ($kind eq "top")}]
                set channel [expr {$up ? $row : $row + 1}]
                # the edge channels hold two tracks, which keep a strip of plane towards the row
                set inset [expr {$channel == 0 || $channel == 4}]
                set near_slot [expr {$up ? 3 - $inset : $inset}]
                set slot [expr {$near ? $near_slot : $near_slot + ($up ? -1 : 1)}]
                set y1 [slot_y $channel $slot]
                set y2 [expr {$y1 + $slot_w}]
                if {$kind eq "top"} {
                    set net [dict get $top_net $group]
                    set x1 [expr {$x + 2.425}]
                    set plate [expr {$up ? $y + 4.65 : $y + 0.6}]
                } else {
                    set net [dict get $bottom_net $group]
                    set x1 [expr {$x + 6.25}]
                    set plate [expr {$up ? $y + 4.75 : $y + 0.5}]
                    both via3 [expr {$x1 + 0.04}] [expr {$y1 + 0.01}] [expr {$x1 + 0.36}] [expr {$y2 - 0.01}]
                }
                set x2 [expr {$x1 + 0.4}]
                both metal4 $x1 [expr {min($plate, $y1)}] $x2 [expr {max($plate, $y2)}]
                set key $channel,$slot
                if {[dict exists $tracks $key]} {
                    set x2 [expr {max($x2, [lindex [dict get $tracks $key] 2])}]
                }
                dict set tracks $key [list $kind $net $x2]
                if {$kind eq "top" && !$near} {
                    dict lappend crossings $channel,$near_slot $x1
                }
            }
        }
    }

    # shield planes under the top-plate channels, tied to the axis line
    set axis [expr {$width / 2.0}]
    set plane_x 20.45
    foreach row {0 2 4} {
        set low [expr {[tile_y $row] + 6.39}]
        set high [expr {[tile_y $row] + 9.16}]
        rect metal3 $plane_x $low [expr {$width - $plane_x}] $high
        via $axis [expr {($low + $high) / 2.0}]
    }
    set axis_bottom [expr {[tile_y 4] + 1.0}]
    set axis_top [expr {[tile_y -1] + $tile_h - 1.0}]
    rect metal4 [expr {$axis - 0.355}] $axis_bottom [expr {$axis + 0.355}] $axis_top
    via $axis [expr {$axis_bottom + 1.0}]
    via $axis [expr {$axis_top - 1.0}]

    # The near top-plate track is crossed by the far track's stub nearer the trunks, so it
    # passes under that stub on metal3, in a notch of the shield plane.
    set gaps [dict create]
    dict for {key stubs} $crossings {
        lassign [split $key ,] row slot
        set y1 [slot_y $row $slot]
        set y2 [expr {$y1 + $slot_w}]
        set end [lindex [dict get $tracks $key] 2]
        foreach stub $stubs {
            if {$stub > $end} continue
            set notch_low [expr {$slot == 3 ? [tile_y $row] + 6.39 : $y1 - 0.3}]
            set notch_high [expr {$slot == 0 ? [tile_y $row] + 9.16 : $y2 + 0.3}]
            box [um [expr {$stub - 0.955}]] [um $notch_low] [um [expr {$stub + 1.355}]] [um $notch_high]
            erase metal3
            box [um [expr {$width - $stub - 1.355}]] [um $notch_low] [um [expr {$width - $stub + 0.955}]] [um $notch_high]
            erase metal3
            both metal3 [expr {$stub - 0.655}] $y1 [expr {$stub + 1.055}] $y2
            both via3 [expr {$stub - 0.625}] [expr {$y1 + 0.01}] [expr {$stub - 0.305}] [expr {$y2 - 0.01}]
            both via3 [expr {$stub + 0.705}] [expr {$y1 + 0.01}] [expr {$stub + 1.025}] [expr {$y2 - 0.01}]
            dict lappend gaps $key $stub
        }
    }

    # tracks: top plates on metal4 over the plane, down to metal3 before the dummy column
    set drop_x 19.795
    set trunk_top [dict create]
    dict for {key value} $tracks {
        lassign [split $key ,] row slot
        lassign $value kind net end
        set y1 [slot_y $row $slot]
        set y2 [expr {$y1 + $slot_w}]
        set trunk [trunk_x $net]
        if {$kind eq "top"} {
            set start $drop_x
            if {[dict exists $gaps $key]} {
                foreach stub [lsort -real [dict get $gaps $key]] {
                    both metal4 $start $y1 [expr {$stub - 0.3}] $y2
                    set start [expr {$stub + 0.7}]
                }
            }
            both metal4 $start $y1 $end $y2
            both via3 [expr {$drop_x + 0.005}] [expr {$y1 + 0.01}] [expr {$drop_x + 0.325}] [expr {$y2 - 0.01}]
            both metal3 [expr {$trunk - 0.19}] $y1 [expr {$drop_x + 0.355}] $y2
        } else {
            both metal3 [expr {$trunk - 0.19}] $y1 $end $y2
        }
        both via3 [expr {$trunk - 0.16}] [expr {$y1 + 0.01}] [expr {$trunk + 0.16}] [expr {$y2 - 0.01}]
        if {![dict exists $trunk_top $net] || [dict get $trunk_top $net] < $y2} {
            dict set trunk_top $net $y2
        }
    }

    # trunks: each slot holds a net on the left and its mirror net on the right
    set pins [dict create]
    dict set trunk_top VSS [expr {[tile_y 0] + 9.16}]
    foreach net $trunks {
        set mirror_net [dict get [concat $swap VSS VSS] $net]
        set x [trunk_x $net]
        set top [dict get $trunk_top $net]
        foreach side {left right} side_net [list $net $mirror_net] {
            set centre [expr {$side eq "left" ? $x : $width - $x}]
            if {($side eq "left" && $net in {TOPN VINN}) || ($side eq "right" && $side_net in {TOPP VINP})} {
                set pin [pin metal4 [expr {$centre - 0.5}] 1.5 [expr {$centre + 0.5}] 2.5]
                rect {*}$pin
                dict set pins $side_net [list $pin]
                set bottom 2.5
            } else {
                set bottom [line_y $side_net]
            }
            rect metal4 [expr {$centre - 0.25}] $bottom [expr {$centre + 0.25}] $top
        }
    }

    # crossing lines joining each net's two trunks, pins on risers near the axis
    set link_x [expr {[tile_x -1] + 6.21}]
    for {set index 0} {$index < [llength $line_order]} {incr index} {
        set net [lindex $line_order $index]
        set y1 [line_y $index]
        set y2 [expr {$y1 + ($index == 0 ? 0.4 : $slot_w)}]
        set left [trunk_x $net]
        set right [expr {$width - [trunk_x [dict get [concat $swap VSS VSS] $net]]}]
        rect metal3 [expr {$left - 0.19}] $y1 [expr {$right + 0.19}] $y2
        foreach x [list $left $right] {
            via $x [expr {($y1 + $y2) / 2.0}]
        }
        if {$net eq "VSS"} {
            both via3 [expr {$link_x + 0.08}] [expr {$y1 + 0.01}] [expr {$link_x + 0.4}] [expr {$y1 + 0.33}]
        }
    }
    both metal4 $link_x 3.3 [expr {$link_x + 0.48}] [expr {[tile_y 4] + 1.0}]
    dict for {net offset} $risers {
        foreach side_net [list $net [dict get $swap $net]] sign {1 -1} {
            set x [expr {$axis + $sign * $offset}]
            set y1 [line_y $side_net]
            rect metal4 [expr {$x - 0.2}] 2.5 [expr {$x + 0.2}] [expr {$y1 + $slot_w}]
            via $x [expr {$y1 + $slot_w / 2.0}]
            set pin [pin metal4 [expr {$x - 0.5}] 1.5 [expr {$x + 0.5}] 2.5]
            rect {*}$pin
            dict set pins $side_net [list $pin]
        }
    }

    dict set pins VSS [list $vss_pin]
    dict set pins bbox [lrange [pin {} 0 0 $width [expr {$ring_top + 2.5}]] 1 end]
    return $pins
}
