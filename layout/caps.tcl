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

    # channel level of each plate
    variable top_level {A 1 B 1 C 0 D 0}
    variable bottom_level {A 3 B 3 C 2 D 2}

    # left trunks, innermost first
    variable trunks {VGN TOPN V1N VINN VGP TOPP V1P VINP}
    # crossing lines under the array, bottom up, with p and n neighbours mirrored
    variable cross_order {VSS VGP TOPP V1P VINP VINN V1N TOPN VGN VSS}

    variable width 0
}

proc caps::um {value} {
    return [format %.3fum $value]
}

proc caps::pin {layer x1 y1 x2 y2} {
    set rect [list $layer]
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend rect [format %.3f $value]
    }
    return $rect
}

proc caps::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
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

# top edge of a channel level below a row
proc caps::level_y {row level} {
    return [expr {[tile_y $row] - 1.2 - 0.75 * $level}]
}

proc caps::trunk_x {net} {
    variable trunks
    variable x0
    set slot [lsearch $trunks $net]
    return [expr {$x0 - 1.5 - 1.4 * $slot}]
}

proc caps::draw {} {
    variable width
    variable rows
    variable top_net
    variable bottom_net
    variable swap
    variable top_level
    variable bottom_level
    variable trunks
    variable cross_order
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

    # stubs and channel tracks, left half and its mirror
    set track_end [dict create]
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column <= 2} {incr column} {
            set group [lindex $rows $row $column]
            set x [tile_x $column]
            set y [tile_y $row]
            foreach {net level stub_x1 stub_y2} [list \
                    [dict get $top_net $group] [dict get $top_level $group] [expr {$x + 2.425}] [expr {$y + 0.6}] \
                    [dict get $bottom_net $group] [dict get $bottom_level $group] [expr {$x + 6.25}] [expr {$y + 0.5}]] {
                set top [level_y $row $level]
                set stub_x2 [expr {$stub_x1 + 0.4}]
                both metal4 $stub_x1 [expr {$top - 0.4}] $stub_x2 $stub_y2
                both via3 [expr {$stub_x1 + 0.04}] [expr {$top - 0.36}] [expr {$stub_x2 - 0.04}] [expr {$top - 0.04}]
                dict set track_end $row,$level [list $net $stub_x2]
            }
        }
    }
    set trunk_top [dict create]
    dict for {key value} $track_end {
        lassign [split $key ,] row level
        lassign $value net end
        set top [level_y $row $level]
        set trunk [trunk_x $net]
        both metal3 $trunk [expr {$top - 0.4}] $end $top
        both via3 [expr {$trunk + 0.04}] [expr {$top - 0.36}] [expr {$trunk + 0.96}] [expr {$top - 0.04}]
        if {![dict exists $trunk_top $net] || [dict get $trunk_top $net] < $top} {
            dict set trunk_top $net $top
        }
    }

    # trunks down to the pins, crossing lines joining each net's two trunks
    set pins [dict create]
    foreach net $trunks {
        set mirror_net [dict get $swap $net]
        set cross_y [expr {3.3 + 0.75 * [lsearch $cross_order $net]}]
        set near_x [trunk_x $net]
        set far_x [expr {$width - [trunk_x $mirror_net] - 1.0}]
        rect metal4 $near_x 1.5 [expr {$near_x + 1.0}] [dict get $trunk_top $net]
        rect metal4 $far_x 1.5 [expr {$far_x + 1.0}] [dict get $trunk_top $mirror_net]

        rect metal3 $near_x $cross_y [expr {$far_x + 1.0}] [expr {$cross_y + 0.4}]
        rect via3 [expr {$near_x + 0.04}] [expr {$cross_y + 0.04}] [expr {$near_x + 0.96}] [expr {$cross_y + 0.36}]
        rect via3 [expr {$far_x + 0.04}] [expr {$cross_y + 0.04}] [expr {$far_x + 0.96}] [expr {$cross_y + 0.36}]
        dict set pins $net [list [pin metal4 $near_x 1.5 [expr {$near_x + 1.0}] 2.5] \
                [pin metal4 $far_x 1.5 [expr {$far_x + 1.0}] 2.5]]
    }

    # shield lines at both ends of the crossing, tied to the dummy columns
    set link_x [expr {[tile_x -1] + 6.21}]
    both metal4 $link_x 3.3 [expr {$link_x + 0.48}] [expr {$ring_bottom + 1.0}]
    foreach cross_y [list 3.3 [expr {3.3 + 0.75 * ([llength $cross_order] - 1)}]] {
        rect metal3 $link_x $cross_y [expr {$width - $link_x}] [expr {$cross_y + 0.4}]
        both via3 [expr {$link_x + 0.08}] [expr {$cross_y + 0.04}] [expr {$link_x + 0.4}] [expr {$cross_y + 0.36}]
    }

    dict set pins VSS [list $vss_pin]
    dict set pins bbox [lrange [pin {} 0 0 $width [expr {$ring_top + 2.5}]] 1 end]
    return $pins
}
