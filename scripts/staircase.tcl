# staircase: DC codes against their inputs, errors on the 9-bit scale
# usage: tclsh scripts/staircase.tcl CODEFILE
# the code file holds a line "inputs N" and then N lines "VIN CODE" (volts, signed word)

source [file join [file dirname [info script]] cascade.tcl]

namespace eval staircase {}

proc staircase::read_codes {path} {
    if {![file readable $path]} {
        error "staircase: cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [lindex $lines 0]
    if {![regexp {^inputs\s+(\d+)\s*$} $header -> count] || $count < 1} {
        error "staircase: $path does not start with a line 'inputs N'"
    }
    set pairs [list]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != 2} {
            error "staircase: $path line $number is not 'VIN CODE': $line"
        }
        lassign $line vin code
        if {![string is double -strict $vin] || ![string is integer -strict $code]} {
            error "staircase: $path line $number is not numeric: $line"
        }
        if {abs($code) > $cascade::levels} {
            error "staircase: $path line $number has code $code outside +/-$cascade::levels"
        }
        lappend pairs $vin $code
    }
    if {[llength $pairs] / 2 != $count} {
        error "staircase: $path holds [expr {[llength $pairs] / 2}] codes, its header says $count"
    }
    return $pairs
}

# signed errors, and the largest magnitude
proc staircase::errors {pairs} {
    set result [list]
    foreach {vin code} $pairs {
        lappend result [cascade::error_lsb9 $vin $code]
    }
    return $result
}

proc staircase::worst {errors} {
    set worst 0.0
    foreach error $errors {
        if {abs($error) > $worst} { set worst [expr {abs($error)}] }
    }
    return $worst
}

proc staircase::report {pairs} {
    set errors [errors $pairs]
    set index 1
    foreach {vin code} $pairs error $errors {
        puts [format "code%d = %d" $index $code]
        puts [format "error%d_lsb9 = %.3f" $index $error]
        incr index
    }
    puts [format "max_error_lsb9 = %.3f" [worst $errors]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: staircase.tcl CODEFILE"
        exit 2
    }
    if {[catch {staircase::report [staircase::read_codes [lindex $argv 0]]} message]} {
        puts stderr $message
        exit 1
    }
}
