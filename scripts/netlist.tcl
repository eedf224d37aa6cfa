#!/usr/bin/env tclsh
# usage: tclsh scripts/netlist.tcl cells/NAME.sch build/netlist/NAME.spice

lassign $argv schematic netlist
if {$schematic eq "" || $netlist eq ""} {
    puts stderr "usage: netlist.tcl SCHEMATIC NETLIST"
    exit 2
}
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "netlist.tcl: PDK_ROOT is not set"
    exit 2
}
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
set cell [file rootname [file tail $schematic]]
set outdir [file dirname $netlist]
file mkdir $outdir [file join $::env(HOME) .xschem]

# several xschem runs may start at once, so keep undo in memory
set raw [file join $outdir $cell.raw.spice]
if {[catch {exec xschem -n -s -q -x --rcfile $rcfile \
        --tcl {set top_is_subckt 1; set undo_type memory} \
        -o $outdir -N [file tail $raw] $schematic 2>@1} message]} {
    puts stderr "netlist.tcl: xschem failed on $schematic: $message"
    exit 1
}
if {![file exists $raw]} {
    puts stderr "netlist.tcl: xschem wrote no netlist for $schematic"
    exit 1
}
set in [open $raw]
set text [read $in]
close $in
file delete $raw
if {![regexp -line "^\\.subckt $cell\\M" $text] || ![regexp -line {^\.ends} $text]} {
    puts stderr "netlist.tcl: no .subckt $cell in the netlist of $schematic"
    exit 1
}

set out [open $netlist w]
puts $out "* generated from $schematic by scripts/netlist.tcl (make netlists); do not edit"
puts -nonewline $out $text
close $out
