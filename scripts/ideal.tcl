# ideal level count and SQNR of the design equation in each conversion mode
# usage: tclsh scripts/ideal.tcl [MODE [POINTS]]
# A held input u gives F u = N + c e, with F the mode's full scale, c the counts of one level
# and e the final residue of the last stage, so the error band reaches its full c counts only
# where that residue sits exactly on a threshold (e = +-1/2), and F u is then an integer. The
# grid of each mode is therefore u = j/F for j = -F .. F (2F + 1 points), which holds every such
# tie; the quantizer keeps 0 on a tie, because it decides +1 only for v > 1/2.

source [file join [file dirname [info script]] cascade.tcl]

namespace eval ideal {}

proc ideal::points {mode} {
    expr {2 * [cascade::full_scale $mode] + 1}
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

# full-scale span over the peak-to-peak band of u - N/F
proc ideal::levels {inputs words {full_scale 408}} {
    if {[llength $inputs] != [llength $words] || [llength $inputs] < 2} {
        error "ideal: [llength $inputs] inputs against [llength $words] words"
    }
    set low Inf
    set high -Inf
    foreach u $inputs word $words {
        set error [expr {$u - double($word) / $full_scale}]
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

proc ideal::sweep {points {mode specification}} {
    set inputs [grid $points]
    set words [list]
    foreach u $inputs {
        lappend words [cascade::mode_convert $mode $u]
    }
    return [list $inputs $words]
}

proc ideal::mode_levels {mode {points ""}} {
    if {$points eq ""} { set points [points $mode] }
    levels {*}[sweep $points $mode] [cascade::full_scale $mode]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv mode points
    if {$mode eq ""} { set mode specification }
    if {[catch {
        if {$points eq ""} { set points [ideal::points $mode] }
        ideal::mode_levels $mode $points
    } levels]} {
        puts stderr $levels
        exit 1
    }
    puts "mode = $mode"
    puts [format "points = %d" $points]
    puts [format "levels = %.3f" $levels]
    puts [format "sqnr_full_scale_db = %.3f" [ideal::sqnr $levels]]
    puts [format "sqnr_minus_1_dbfs_db = %.3f" [ideal::sqnr $levels -1.0]]
}
