# device area of the converter's blocks, from the leaf netlists and the levels above them
# usage: tclsh scripts/area.tcl TOP NETLIST...
# Each MOS counts W x L, each MIM capacitor and poly resistor its drawn W x L, times m or MF.
# Ideal elements (estimated wire loads) and a-devices (logic in d_cosim) count nothing.

namespace eval area {
    variable subckts [dict create]
}

# logical lines with continuations joined and comments removed
proc area::lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [list]
    foreach line [split $text \n] {
        regsub {\s[$;].*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $result] > 0} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

proc area::load {path} {
    variable subckts
    set name ""
    foreach line [lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set name [lindex $words 1]
            dict set subckts $name [list]
        } elseif {$keyword eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [string match -nocase x* $keyword]} {
            dict lappend subckts $name $words
        }
    }
}

# master name and parameters of one instance line
proc area::split_instance {words} {
    set params [dict create]
    set nodes [list]
    foreach word [lrange $words 1 end] {
        if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[dict size $params] == 0} {
            lappend nodes $word
        }
    }
    return [list [lindex $nodes end] $params]
}

proc area::number {params key default} {
    if {![dict exists $params $key]} { return $default }
    set value [dict get $params $key]
    if {![string is double -strict $value]} {
        error "area: parameter $key = $value is not a number"
    }
    return $value
}

proc area::of {name} {
    variable subckts
    if {![dict exists $subckts $name]} {
        error "area: no subcircuit $name"
    }
    set total 0.0
    foreach words [dict get $subckts $name] {
        lassign [split_instance $words] master params
        set count [expr {[number $params m 1] * [number $params mf 1] * [number $params mult 1]}]
        if {[string match sky130_fd_pr__* $master]} {
            set each [expr {[number $params w 0] * [number $params l 0]}]
        } else {
            set each [of $master]
        }
        set total [expr {$total + $count * $each}]
    }
    return $total
}

# device area of each instance in TOP, then the sum
proc area::report {top} {
    variable subckts
    set total 0.0
    foreach words [dict get $subckts $top] {
        lassign [split_instance $words] master params
        if {[string match sky130_fd_pr__* $master]} continue
        set each [of $master]
        puts [format "%s_um2 = %.1f" [string range [lindex $words 0] 1 end] $each]
        set total [expr {$total + $each}]
    }
    puts [format "total_um2 = %.1f" $total]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: area.tcl TOP NETLIST..."
        exit 2
    }
    if {[catch {
        foreach path [lrange $argv 1 end] { area::load $path }
        area::report [lindex $argv 0]
    } message]} {
        puts stderr $message
        exit 1
    }
}
