# staircase: DC codes against their inputs, errors on the 9-bit scale
# usage: tclsh scripts/staircase.tcl CODEFILE [MODE]
# the code file holds a line "inputs N" and then N lines "VIN CODE" (volts, signed word of the
# mode, specification unless given)

source [file join [file dirname [info script]] cascade.tcl]

namespace eval staircase {}

proc staircase::read_codes {path {mode specification}} {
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
    set full_scale [cascade::full_scale $mode]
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
        if {abs($code) > $full_scale} {
            error "staircase: $path line $number has code $code outside +/-$full_scale"
        }
        lappend pairs $vin $code
    }
    if {[llength $pairs] / 2 != $count} {
        error "staircase: $path holds [expr {[llength $pairs] / 2}] codes, its header says $count"
    }
    return $pairs
}

# signed errors, and the largest magnitude
proc staircase::errors {pairs {mode specification}} {
    set result [list]
    foreach {vin code} $pairs {
        lappend result [cascade::error_lsb9 $vin $code $mode]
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

proc staircase::report {pairs {mode specification}} {
    set errors [errors $pairs $mode]
    set index 1
    foreach {vin code} $pairs error $errors {
        puts [format "code%d = %d" $index $code]
        puts [format "error%d_lsb9 = %.3f" $index $error]
        incr index
    }
    puts [format "max_error_lsb9 = %.3f" [worst $errors]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: staircase.tcl CODEFILE [MODE]"
        exit 2
    }
    lassign $argv path mode
    if {$mode eq ""} { set mode specification }
    if {[catch {staircase::report [staircase::read_codes $path $mode] $mode} message]} {
        puts stderr $message
        exit 1
    }
}
