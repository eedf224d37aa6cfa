#!/usr/bin/env tclsh
# sequencer and decimator in Icarus: the reset test, and the words of every mode

set root [pwd]
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "decimator: SIGNOFF_DIR is not set; run through signoff"
    exit 2
}
set dir $env(SIGNOFF_DIR)

set logic [list]
foreach name {sequencer decimator antova_logic} {
    lappend logic [file join $root rtl $name.sv]
}

proc compile {top sources} {
    global dir
    set image [file join $dir $top.vvp]
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources 2>@1} message]} {
        puts stderr "decimator: $top does not compile: $message"
        exit 1
    }
    if {$message ne ""} {
        puts stderr $message
    }
    return $image
}

# a run counts only if it ends in its own summary, with no fatal message on the way
proc run {image log args} {
    global dir
    set path [file join $dir $log]
    set failed [catch {exec vvp -n $image {*}$args > $path 2>@1} message]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {$failed || [regexp -line {^(FATAL|ERROR|VVP error)} $text]} {
        puts stderr "decimator: $log: the run failed: $message"
        puts stderr [join [lrange [split [string trim $text] \n] end-10 end] \n]
        exit 1
    }
    return $text
}

proc summary {text log name} {
    if {![regexp -line "^$name = (\\d+)\$" $text -> value]} {
        puts stderr "decimator: $log has no $name"
        exit 1
    }
    return $value
}

# reset test
set image [compile decimator_reset_tb [concat $logic [list [file join $root benches decimator_reset_tb.sv]]]]
set text [run $image reset.log]
set unknown [summary $text reset.log unknown_outputs]
set report [list [format "reset_edges_checked = %d" [summary $text reset.log edges_checked]]]

# words of every mode against the design equations written in the testbench
set image [compile decimator_tb [concat $logic [list [file join $root benches decimator_tb.sv]]]]
set text [run $image words.log]
foreach name {frames specification_words high_resolution_words high_speed_words saturated_words unflagged_words control_cycles} {
    lappend report [format "%s = %d" $name [summary $text words.log $name]]
}
set failures [summary $text words.log failures]

puts [join $report \n]
puts [format "failures = %d" $failures]
puts [format "unknown_outputs = %d" $unknown]
