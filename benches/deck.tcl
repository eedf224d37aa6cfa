# writing, running and reading the column decks of the command benches

namespace eval deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable reversals 0
    variable slot [file join $root scripts slot.sh]
}

proc deck::environment {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set; run through signoff"
        }
    }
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
    return [finish $bench [start $deck $log]]
}

# ngspice on a deck in the background, from the folder given (the caller's by default); finish
# waits for it and reads its log, so that independent decks run side by side, one thread each.
# The deck waits for a slot of scripts/slot.sh in its class: 0 for a run that others wait for,
# 2 for a long one.
proc deck::start {deck log {folder ""} {class 2}} {
    variable slot
    file delete $log
    set here [pwd]
    if {$folder ne ""} { cd $folder }
    set pipe [open |[list sh $slot $class ngspice -b $deck -o $log 2>@1] r]
    cd $here
    return [list $pipe $log]
}

proc deck::finish {bench handle} {
    lassign $handle pipe log
    catch {read $pipe}
    catch {close $pipe}
    return [check $bench $log]
}

# the text of a finished run's log, or the first line that fails it
proc deck::check {bench log} {
    variable reversals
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

# Time of the last row, each {time value ...}, in which a value lies more than the tolerance
# from the same trace's value in the final row; zero if none does.
proc deck::settled {rows tolerance} {
    if {[llength $rows] == 0} { error "no rows to judge settling on" }
    set final [lindex $rows end]
    set settled 0.0
    foreach row $rows {
        if {[llength $row] != [llength $final] || [llength $row] < 2} { error "a row of [llength $row] fields: $row" }
        foreach value $row {
            if {![string is double -strict $value]} { error "an unparsed row: $row" }
        }
        for {set k 1} {$k < [llength $row]} {incr k} {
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

# Indices of the points that piecewise-linear copies of the traces, all on the same times,
# need so that each stays within the tolerance of every dropped point. A segment from the last
# kept point may reach a point only with a slope inside the band that every point in between
# allows, in every trace.
proc deck::thin {times traces tolerance} {
    set count [llength $times]
    if {$count == 0} { error "an empty trace" }
    foreach trace $traces {
        if {[llength $trace] != $count} { error "[llength $trace] values at $count times" }
    }
    set width [llength $traces]
    set kept [list 0]
    set anchor 0
    set low [lrepeat $width -1e300]
    set high [lrepeat $width 1e300]
    for {set j 1} {$j < $count} {incr j} {
        set time [lindex $times $j]
        if {$time <= [lindex $times $j-1]} { error "the times do not rise at point $j" }
        set span [expr {double($time - [lindex $times $anchor])}]
        set reached 1
        for {set k 0} {$k < $width} {incr k} {
            set slope [expr {([lindex $traces $k $j] - [lindex $traces $k $anchor]) / $span}]
            if {$slope < [lindex $low $k] || $slope > [lindex $high $k]} {
                set reached 0
                break
            }
        }
        if {!$reached} {
            set anchor [expr {$j - 1}]
            lappend kept $anchor
            set low [lrepeat $width -1e300]
            set high [lrepeat $width 1e300]
            set span [expr {double($time - [lindex $times $anchor])}]
        }
        for {set k 0} {$k < $width} {incr k} {
            set value [lindex $traces $k $j]
            set start [lindex $traces $k $anchor]
            lset low $k [expr {max([lindex $low $k], ($value - $tolerance - $start) / $span)}]
            lset high $k [expr {min([lindex $high $k], ($value + $tolerance - $start) / $span)}]
        }
    }
    if {[lindex $kept end] != $count - 1} { lappend kept [expr {$count - 1}] }
    return $kept
}

# largest charge by which the thinned trace differs from the whole one over a period, read
# at the first kept point of every period
proc deck::thinning_charge {times values kept period} {
    set whole [list 0.0]
    for {set j 1} {$j < [llength $times]} {incr j} {
        lappend whole [expr {[lindex $whole end] + ([lindex $times $j] - [lindex $times $j-1]) *
            ([lindex $values $j] + [lindex $values $j-1]) / 2.0}]
    }
    set thinned 0.0
    set previous [lindex $kept 0]
    set next $period
    set last 0.0
    set worst 0.0
    foreach index [lrange $kept 1 end] {
        set thinned [expr {$thinned + ([lindex $times $index] - [lindex $times $previous]) *
            ([lindex $values $index] + [lindex $values $previous]) / 2.0}]
        set previous $index
        if {[lindex $times $index] >= $next || $index == [lindex $kept end]} {
            set drift [expr {[lindex $whole $index] - $thinned}]
            set worst [expr {max($worst, abs($drift - $last))}]
            set last $drift
            while {$next <= [lindex $times $index]} { set next [expr {$next + $period}] }
        }
    }
    return $worst
}
