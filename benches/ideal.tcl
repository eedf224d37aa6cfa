#!/usr/bin/env tclsh
# model with ideal blocks against the design equation, word for word: DC sweep for the level count, low-bin sine for the SQNR

set root [pwd]
source [file join $root scripts ideal.tcl]
source [file join $root scripts sndr.tcl]
source [file join $root model model.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "ideal: SIGNOFF_DIR is not set; run through signoff"
    exit 2
}
set dir $env(SIGNOFF_DIR)

# 4001 points reach every tie u = k/8; bin 13 of 4096 sits where the weighting has no droop
set points 4001
set bin 13
set frames 4096
set dbfs -1.0

proc fail {message} {
    puts stderr "ideal: $message"
    exit 1
}

if {[catch {model::compile $dir} image]} { fail $image }
set params [file join $root model ideal.params]

# dc sweep, each input written so that it reads back as the same double
set inputs [ideal::grid $points]
set sweep [file join $dir sweep.u]
set channel [open $sweep w]
foreach u $inputs { puts $channel [format %.17g $u] }
close $channel
if {[catch {sndr::read_words [model::run $image $params [file join $dir sweep.words] [list dc $sweep]]} words]} {
    fail $words
}
if {[llength $words] != $points} {
    fail "the model gave [llength $words] words for $points inputs"
}

# the design equation on the same grid
lassign [ideal::sweep $points] - expected
set dc_mismatches 0
foreach word $words reference $expected {
    if {$word != $reference} { incr dc_mismatches }
}
set levels [ideal::levels $inputs $words]
set script_levels [ideal::levels $inputs $expected]

# sine
set stimulus [list sine $dbfs $bin $frames]
if {[catch {sndr::read_words [model::run $image $params [file join $dir sine.words] $stimulus]} sine_words]} {
    fail $sine_words
}
if {[llength $sine_words] != $frames} {
    fail "the model gave [llength $sine_words] words for $frames frames"
}
if {[catch {sndr::analyse $sine_words $bin} result]} {
    fail $result
}
set sqnr [dict get $result sndr_db]
set script_sqnr [ideal::sqnr $script_levels $dbfs]

# the same sine through the design equation, sampled at the same instants
set sine_mismatches 0
foreach word $sine_words reference [cascade::sine_words $dbfs $bin $frames] {
    if {$word != $reference} { incr sine_mismatches }
}

puts [format "grid_points = %d" $points]
puts [format "dc_mismatches = %d" $dc_mismatches]
puts [format "sine_mismatches = %d" $sine_mismatches]
puts [format "equation_mismatches = %d" [expr {$dc_mismatches + $sine_mismatches}]]
puts [format "script_levels = %.3f" $script_levels]
puts [format "levels = %.3f" $levels]
puts [format "script_sqnr_db = %.3f" $script_sqnr]
puts [format "sqnr_db = %.3f" $sqnr]
puts [format "signal_dbfs = %.3f" [dict get $result signal_dbfs]]
puts [format "sqnr_gap_db = %.3f" [expr {abs($sqnr - $script_sqnr)}]]
