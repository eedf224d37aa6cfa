# writing, running and reading the column decks of the command benches

namespace eval deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable reversals 0
}

# one copy of a hand-written level, with the project root filled in
proc deck::inline {path} {
    variable root
    set channel [open [file join $root $path]]
    set text [read $channel]
    close $channel
    return [string map [list {$ROOT} $root] $text]
}

# The log decides, because ngspice returns non-zero on some warnings. When ngspice backs up
# across a clock edge that Icarus has already seen, the shim reports a time reversal of a few
# picoseconds and carries on. That one message is counted, not failed, and the benches check
# the words against the quantizer outputs.
proc deck::run {bench deck log} {
    variable reversals
    catch {exec ngspice -b $deck -o $log}
    if {![file exists $log]} {
        error "$bench: ngspice wrote no log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set reversal {^Error: time reversal \([0-9.e+-]+->[0-9.e+-]+\) in Icarus Shim VPI!$}
    set reversals 0
    foreach line [split $text \n] {
        if {[regexp $reversal $line]} {
            incr reversals
        } elseif {[regexp {Error|error:|aborted|Timestep too small} $line]} {
            error "$bench: ngspice failed: $line"
        }
    }
    return $text
}

proc deck::measure {text name} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "measure $name is missing or failed"
    }
    return $value
}

# Last time before the end at which any of the traces that wrdata wrote (time and value pairs)
# lies more than the tolerance from its value at the end. With a period, each trace is read once
# a period, at the first point at or after k period - offset, as a clocked load samples it, so a
# ripple between those instants is not counted.
proc deck::settle_time {path traces end tolerance {period 0} {offset 0}} {
    set channel [open $path]
    set rows [list]
    foreach row [split [read $channel] \n] {
        if {[llength $row] == 0} continue
        if {[llength $row] != 2 * $traces} {
            close $channel
            error "[file tail $path] holds an unparsed row: $row"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                close $channel
                error "[file tail $path] holds an unparsed row: $row"
            }
        }
        lappend rows $row
    }
    close $channel
    if {$period > 0} {
        set sampled [list]
        set next [expr {$period - $offset}]
        foreach row $rows {
            if {[lindex $row 0] >= $next - 1e-15} {
                lappend sampled $row
                while {$next <= [lindex $row 0] + 1e-15} { set next [expr {$next + $period}] }
            }
        }
        set rows $sampled
        set last ""
        foreach row $rows {
            if {[lindex $row 0] > $end + $period / 2} break
            set last [lindex $row 0]
        }
        if {$last ne ""} { set end $last }
    }
    set final ""
    foreach row $rows {
        if {[lindex $row 0] > $end} break
        set final $row
    }
    if {$final eq ""} { error "[file tail $path] holds no row before [expr {$end * 1e9}] ns" }
    if {[lindex $final 0] < $end - 1e-9} { error "[file tail $path] ends before [expr {$end * 1e9}] ns" }
    set settled 0.0
    foreach row $rows {
        if {[lindex $row 0] > $end} break
        for {set k 1} {$k < 2 * $traces} {incr k 2} {
            if {abs([lindex $row $k] - [lindex $final $k]) > $tolerance} { set settled [lindex $row 0] }
        }
    }
    return $settled
}

# the value of largest magnitude, with its sign
proc deck::largest {values} {
    if {[llength $values] == 0} { error "no values to compare" }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}
