set work $::env(REPORT_WORK)
set design antova_logic_top
set results [file join $work results sky130hd $design base]
set reports [file join $work reports sky130hd $design base]
set logs [file join $work logs sky130hd $design base]

read_db [file join $results 6_final.odb]
read_liberty $::env(REPORT_LIBERTY)
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]
read_spef [file join $results 6_final.spef]

proc report {name value} {
    puts "report: $name = $value"
}

proc slack {limit} {
    set value [sta::worst_slack -$limit]
    if {abs($value) > 1e3} {
        error "no constrained $limit path"
    }
    return [format %.3f $value]
}

# every net with a load must carry the flow's parasitics; unused adder and
# clock-load outputs are left floating and have none
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
foreach pin [regexp -all -inline -line {^ \S+$} $annotation] {
    set net [get_nets -quiet -of_objects [get_pins [string trim $pin]]]
    if {$net ne "" && [llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] > 1} {
        error "[get_full_name $net] has no parasitics"
    }
}

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report setup_slack_ns [slack max]
report hold_slack_ns [slack min]

# routing: the detailed router's own count, then the final database
set metrics_file [file join $logs 5_2_route.json]
set channel [open $metrics_file]
set metrics [read $channel]
close $channel
if {![regexp {"detailedroute__route__drc_errors": *(-?\d+)} $metrics -> drc]} {
    error "no DRC count in $metrics_file"
}
set channel [open [file join $reports 5_route_drc.rpt]]
set listed [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel
if {$listed != $drc} {
    error "5_route_drc.rpt lists $listed violations against $drc counted"
}
report drc_violations $drc

report antenna_violations [check_antennas]

set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
report unrouted_nets $unrouted

# areas without taps and fill
set micron [expr {double([$block getDbUnitsPerMicron])}]
set core [$block getCoreArea]
report core_area_um2 [format %.1f [expr {[$core dx] * [$core dy] / $micron / $micron}]]
set cells 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [$master getType] in {CORE_WELLTAP ENDCAP}} {
        continue
    }
    set cells [expr {$cells + [$master getWidth] * [$master getHeight] / $micron / $micron}]
}
report cell_area_um2 [format %.1f $cells]

# vectorless, with the default activity on inputs
report_power
set power [sta::design_power [sta::cmd_scene]]
report power_uw [format %.1f [expr {[lindex $power 3] * 1e6}]]
