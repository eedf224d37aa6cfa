# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/int1_core.tcl
# run from the project's root; writes build/layout/int1_core.gds

set here [file dirname [file normalize [info script]]]
set out [file normalize build/layout]
file mkdir $out

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a pin rectangle as the parts return it
proc pin {layer x1 y1 x2 y2} {
    set rect [list $layer]
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend rect [format %.3f $value]
    }
    return $rect
}

foreach part {ota1 caps cmfb} {
    source [file join $here $part.tcl]
}

# metal3 to metal4 at a point
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal4 to metal5 at a point
proc via4 {x y} {
    rect metal4 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    rect metal5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# vertical and horizontal wires by their centre line
proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}
proc hwire {layer y x1 x2 width} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

# Each part is drawn in a cell of its own and placed by its declared frame. With turn set,
# the part is rotated by 180 degrees inside that frame. Returns the part's pins in core
# coordinates.
proc place {part x y {turn 0}} {
    global out
    load $part
    cellname filepath $part $out
    set pins [${part}::draw]
    select top cell
    lassign [box values] gx1 gy1 gx2 gy2
    foreach name {gx1 gy1 gx2 gy2} { set $name [expr {[set $name] * 0.005}] }
    lassign [dict get $pins bbox] fx1 fy1 fx2 fy2

    load int1_core_parts
    if {$turn} {
        box [um [expr {$x + $fx2 - $gx2}]] [um [expr {$y + $fy2 - $gy2}]] [um [expr {$x + $fx2 - $gx2}]] [um [expr {$y + $fy2 - $gy2}]]
        getcell $part
        sideways
        upsidedown
    } else {
        box [um [expr {$x + $gx1}]] [um [expr {$y + $gy1}]] [um [expr {$x + $gx1}]] [um [expr {$y + $gy1}]]
        getcell $part
    }

    set placed [dict create]
    dict for {net rects} $pins {
        if {$net eq "bbox"} continue
        set moved {}
        foreach pin $rects {
            lassign $pin layer x1 y1 x2 y2
            if {$turn} {
                lappend moved [list $layer [expr {$x + $fx2 - $x2}] [expr {$y + $fy2 - $y2}] [expr {$x + $fx2 - $x1}] [expr {$y + $fy2 - $y1}]]
            } else {
                lappend moved [list $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
            }
        }
        dict set placed $net $moved
    }
    return $placed
}

proc centre {pins net {index 0}} {
    lassign [lindex [dict get $pins $net] $index] layer x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

load int1_core_parts
cellname filepath int1_core_parts $out

# OTA at the origin, its axis at x = 66; the capacitor array above it on the same axis,
# and CMFB1 below it, turned so that its outputs face the OTA
set axis 66.0
set ota [place ota1 0 0]
set caps [place caps [expr {$axis - 44.155}] 100.5]
set cmfb [place cmfb [expr {$axis - 15.66}] -32.6 1]

# wiring on one flat cell, then the ports
flatten -nolabels int1_core
load int1_core
cellname filepath int1_core $out

# outputs: OTA, CMFB and Cf1 bottom plates; metal4 runs straight over the OTA on the
# OTA's own output trunks up to the array's pins
foreach side {N P} {
    lassign [centre $caps V1$side] x top
    set output($side) $x
    vwire metal4 $x -22.6 $top 1.3
    lassign [centre $cmfb OUT$side] cx cy
    via3 $cx $cy
    lassign [centre $ota OUT$side] ox oy
    via3 $x $oy
}

# virtual grounds, brought down beside the pair gates
foreach side {N P} {
    lassign [centre $caps VG$side] x top
    set ground($side) $x
    vwire metal4 $x 97.9 $top 1.0
    lassign [centre $ota [expr {$side eq "N" ? "INP" : "INN"}]] gx gy
    set gate($side) $gx
    via3 $gx $gy
    vwire metal4 $gx [expr {$gy - 0.6}] 99.5 1.2
}

# VSS: OTA, CMFB wells and the dummy ring of the array
lassign [centre $ota VSS] sx sy
via3 $sx $sy
vwire metal4 $sx -3.5 101.0 1.0
via3 $sx 101.0
hwire metal3 101.0 $sx $axis 0.5
via3 $axis 101.0
vwire metal4 $axis 101.0 104.0 0.6
via3 $axis 104.0
via3 $sx -3.5
hwire metal3 -3.5 $sx $axis 0.5
via3 $axis -3.5
lassign [centre $cmfb VSS] cx cy
vwire metal4 $axis $cy -3.5 0.6
via3 $cx $cy

# CMFB output, brought up beside the sink gates
lassign [centre $cmfb CMC 0] cx cy
via3 $cx $cy
vwire metal4 $cx $cy -3.5 0.6
via3 $cx -3.5
hwire metal3 -3.5 $cx 88.0 0.5
via3 88.0 -3.5
vwire metal4 88.0 -4.0 -0.5 1.0
lassign [centre $ota CMC] kx ky
set sink $kx
via3 $kx $ky
vwire metal4 $kx -2.0 [expr {$ky + 0.6}] 1.2

# VBN from the OTA's bias branch to the CMFB, over the CMFB's VSS riser on metal5
lassign [centre $cmfb VBN] cx cy
via3 $cx $cy
via4 $cx $cy
vwire metal5 $cx $cy -1.0 2.0
hwire metal5 -2.0 [expr {$cx + 1.0}] 62.0 2.0
via4 62.0 -2.0
via3 62.0 -2.0
lassign [centre $ota VBN] bx by
hwire metal3 -2.0 62.0 $bx 0.5
via3 $bx -2.0
vwire metal4 $bx -2.0 $by 1.0
via3 $bx $by

# VDD on metal5 from the CMFB to the OTA
lassign [centre $cmfb VDD] cx cy
via3 $cx $cy
via4 $cx $cy
lassign [centre $ota VDD] dx dy
hwire metal5 $cy $cx [expr {$dx + 1.0}] 2.0
vwire metal5 $dx [expr {$cy - 1.0}] $dy 2.0
via4 $dx $dy
via3 $dx $dy

# ports in the schematic's order
proc expose {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    select clear
}
proc expose_pin {name pins net {index 0}} {
    lassign [lindex [dict get $pins $net] $index] layer x1 y1 x2 y2
    expose $name $layer $x1 $y1 $x2 $y2
}
expose_pin VINP $caps VINP
expose_pin VINN $caps VINN
expose_pin TOPP $caps TOPP
expose_pin TOPN $caps TOPN
foreach side {P N} {
    expose VG$side metal4 [expr {$ground($side) - 0.5}] 98.0 [expr {$ground($side) + 0.5}] 99.0
}
foreach side {P N} {
    expose GATE$side metal4 [expr {$gate($side) - 0.6}] 97.0 [expr {$gate($side) + 0.6}] 98.0
}
foreach side {P N} {
    expose V1$side metal4 [expr {$output($side) - 0.65}] 97.0 [expr {$output($side) + 0.65}] 98.0
}
expose CMC metal4 87.5 -1.5 88.5 -0.5
expose CMGATE metal4 [expr {$sink - 0.6}] -1.5 [expr {$sink + 0.6}] -0.5
expose_pin VBN $ota VBN
expose_pin VCM $cmfb VCM
expose_pin IB $ota IB
expose_pin P1 $cmfb P1
expose_pin P1B $cmfb P1B
expose_pin P2 $cmfb P2
expose_pin P2B $cmfb P2B
expose_pin VDD $ota VDD
expose_pin VSS $ota VSS

gds write [file join $out int1_core.gds]
quit -noprompt
