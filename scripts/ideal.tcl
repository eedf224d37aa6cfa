# ideal level count and SQNR of the design equation
# usage: tclsh scripts/ideal.tcl [POINTS]
# The DC sweep takes POINTS inputs u = (i - h) / h, h = (POINTS - 1) / 2, over -1 .. +1. The
# error band reaches its full width only at the threshold ties u = k/8, where a stage state
# lands exactly on 1/2 and the quantizer keeps 0 (it decides +1 only for v > 1/2). The
# default grid of 4001 points contains every tie; a grid of 1001 points contains none and
# gives 411.3 levels.

source [file join [file dirname [info script]] cascade.tcl]

namespace eval ideal {
    variable points 4001
}

proc ideal::grid {points} {
    if {![string is integer -strict $points] || $points < 3 || $points % 2 == 0} {
        error "ideal: a sweep needs an odd number of points of at least 3, not $points"
    }
    set half [expr {($points - 1) / 2}]
    set inputs [list]
    for {set i 0} {$i < $points} {incr i} {
        lappend inputs [expr {double($i - $half) / $half}]
    }
    return $inputs
}

# full-scale span over the peak-to-peak band of u - N/408
proc ideal::levels {inputs words} {
    if {[llength $inputs] != [llength $words] || [llength $inputs] < 2} {
        error "ideal: [llength $inputs] inputs against [llength $words] words"
    }
    set low Inf
    set high -Inf
    foreach u $inputs word $words {
        set error [expr {$u - double($word) / $cascade::levels}]
        if {$error < $low} { set low $error }
        if {$error > $high} { set high $error }
    }
    set span [expr {[tcl::mathfunc::max {*}$inputs] - [tcl::mathfunc::min {*}$inputs]}]
    if {$high <= $low} {
        error "ideal: the sweep shows no error band"
    }
    return [expr {$span / ($high - $low)}]
}

# uniform error over one level: a full-scale sine gives 1.5 levels squared
proc ideal::sqnr {levels {dbfs 0.0}} {
    expr {20 * log10($levels) + 10 * log10(1.5) + $dbfs}
}

proc ideal::sweep {points} {
    set inputs [grid $points]
    set words [list]
    foreach u $inputs {
        lassign [cascade::modulate $u] d1 d2
        lappend words [cascade::word $d1 $d2]
    }
    return [list $inputs $words]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set points [lindex [concat $argv $ideal::points] 0]
    if {[catch {ideal::levels {*}[ideal::sweep $points]} levels]} {
        puts stderr $levels
        exit 1
    }
    puts [format "points = %d" $points]
    puts [format "levels = %.3f" $levels]
    puts [format "sqnr_full_scale_db = %.3f" [ideal::sqnr $levels]]
    puts [format "sqnr_minus_1_dbfs_db = %.3f" [ideal::sqnr $levels -1.0]]
}
