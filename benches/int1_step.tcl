#!/usr/bin/env tclsh
# integrator-1 settling deck, read from the block store that the converter benches share

set root [pwd]
source [file join $root model blocks.tcl]

set names {settle_ns settle_dac_ns settle_short_ns settle_mid_ns step_dac_mv step_short_mv step_mid_mv
    step_dac_err_pct step_short_err_pct step_mid_err_pct}
if {[catch {
    blocks::setup
    blocks::batch blocks::int1_settling
    set text [dict get $blocks::logs int1_step]
    set lines [lmap name $names { format "%s = %s" $name [blocks::measure $text int1_step $name] }]
} message]} {
    puts stderr "int1_step: $message"
    exit 1
}
puts [join $lines \n]
