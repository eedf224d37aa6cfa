#!/usr/bin/env tclsh
# model with ideal blocks against the design equation, word for word in each mode: DC sweep for the level count, low-bin sine for the SQNR

set root [pwd]
source [file join $root scripts ideal.tcl]
source [file join $root scripts sndr.tcl]
source [file join $root model model.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "ideal: SIGNOFF_DIR is not set; run through signoff"
    exit 2
}
set dir $env(SIGNOFF_DIR)

# bin 13 of 4096 sits where the weighting has no droop
set bin 13
set frames 4096
set dbfs -1.0

proc fail {message} {
    puts stderr "ideal: $message"
    exit 1
}

if {[catch {model::compile $dir} image]} { fail $image }
set params [file join $root model ideal.params]

# Each mode's figures; the specification mode's keep their names, the others carry the mode.
set equation_mismatches 0
foreach mode {specification high_resolution high_speed} {
    set suffix [expr {$mode eq "specification" ? "" : "_$mode"}]
    set full_scale [cascade::full_scale $mode]

    # dc sweep on the grid of ties, each input written so that it reads back as the same double
    set points [ideal::points $mode]
    set inputs [ideal::grid $points]
    set sweep [file join $dir sweep$suffix.u]
    set channel [open $sweep w]
    foreach u $inputs { puts $channel [format %.17g $u] }
    close $channel
    if {[catch {sndr::read_words [model::run $image $params [file join $dir sweep$suffix.words] [list dc $sweep] "" $mode]} words]} {
        fail $words
    }
    if {[llength $words] != $points} {
        fail "$mode: the model gave [llength $words] words for $points inputs"
    }

    # the design equation on the same grid
    lassign [ideal::sweep $points $mode] - expected
    set dc_mismatches 0
    foreach word $words reference $expected {
        if {$word != $reference} { incr dc_mismatches }
    }
    set levels [ideal::levels $inputs $words $full_scale]
    set script_levels [ideal::levels $inputs $expected $full_scale]

    # sine
    set stimulus [list sine $dbfs $bin $frames]
    if {[catch {sndr::read_words [model::run $image $params [file join $dir sine$suffix.words] $stimulus "" $mode]} sine_words]} {
        fail $sine_words
    }
    if {[llength $sine_words] != $frames} {
        fail "$mode: the model gave [llength $sine_words] words for $frames frames"
    }
    if {[catch {sndr::analyse $sine_words $bin $full_scale} result]} {
        fail "$mode: $result"
    }
    set sqnr [dict get $result sndr_db]
    set script_sqnr [ideal::sqnr $script_levels $dbfs]

    # the same sine through the design equation, sampled at the same instants
    set sine_mismatches 0
    foreach word $sine_words reference [cascade::mode_sine_words $mode $dbfs $bin $frames] {
        if {$word != $reference} { incr sine_mismatches }
    }
    incr equation_mismatches [expr {$dc_mismatches + $sine_mismatches}]

    puts [format "grid_points%s = %d" $suffix $points]
    puts [format "dc_mismatches%s = %d" $suffix $dc_mismatches]
    puts [format "sine_mismatches%s = %d" $suffix $sine_mismatches]
    puts [format "script_levels%s = %.3f" $suffix $script_levels]
    puts [format "levels%s = %.3f" $suffix $levels]
    puts [format "script_sqnr%s_db = %.3f" $suffix $script_sqnr]
    puts [format "sqnr%s_db = %.3f" $suffix $sqnr]
    puts [format "signal%s_dbfs = %.3f" $suffix [dict get $result signal_dbfs]]
    puts [format "sqnr_gap%s_db = %.3f" $suffix [expr {abs($sqnr - $script_sqnr)}]]
}
puts [format "equation_mismatches = %d" $equation_mismatches]
