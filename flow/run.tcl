#!/usr/bin/env tclsh
# usage: tclsh flow/run.tcl, from the project's root

set root [pwd]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "run.tcl: $name is not set"
        exit 2
    }
}
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work
set cores 2

# the flow's make must not join an outer jobserver, or it may take more cores
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}

# stock flow through routing and the final report
set start [clock seconds]
set log [file join $work flow.log]
set status [catch {
    exec make -C $work -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
        NUM_CORES=$cores finish >& $log
} message]
if {$status} {
    puts stderr "run.tcl: the flow failed, see $log"
    puts stderr [exec tail -n 30 $log]
    exit 1
}
puts "flow_minutes = [format %.1f [expr {([clock seconds] - $start) / 60.0}]]"

# one session for each corner, so that no corner's delays leak into another
set liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set views [dict create \
    slow sky130_fd_sc_hd__ss_100C_1v60.lib \
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib \
    typical sky130_fd_sc_hd__tt_025C_1v80.lib]
set figures [dict create]
dict for {corner view} $views {
    set env(REPORT_LIBERTY) [file join $liberty $view]
    set env(REPORT_WORK) $work
    set env(REPORT_SDC) [file join $root flow constraint.sdc]
    set corner_log [file join $work report_$corner.log]
    if {[catch {
        exec openroad -no_init -no_splash -threads $cores -exit \
            [file join $root flow report.tcl] >& $corner_log
    } message]} {
        puts stderr "run.tcl: timing at the $corner corner failed, see $corner_log"
        puts stderr [exec tail -n 30 $corner_log]
        exit 1
    }
    set channel [open $corner_log]
    foreach line [split [read $channel] \n] {
        if {[regexp {^report: (\w+) = (\S+)$} $line -> name value]} {
            if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
                puts stderr "run.tcl: $name at the $corner corner is not a number: $value"
                exit 1
            }
            dict set figures $corner $name $value
        }
    }
    close $channel
}

proc figure {corner name} {
    global figures
    if {![dict exists $figures $corner $name]} {
        puts stderr "run.tcl: no $name at the $corner corner"
        exit 1
    }
    return [dict get $figures $corner $name]
}

# routing checks do not depend on the corner
set drc [figure slow drc_violations]
set antennas [figure slow antenna_violations]
set unrouted [figure slow unrouted_nets]
puts "drc_violations = $drc"
puts "antenna_violations = $antennas"
puts "unrouted_nets = $unrouted"
puts "violations = [expr {$drc + $antennas + $unrouted}]"

foreach corner {slow fast} {
    foreach check {setup hold} {
        puts "${check}_slack_${corner}_ns = [figure $corner ${check}_slack_ns]"
    }
}
puts "setup_slack_ns = [expr {min([figure slow setup_slack_ns], [figure fast setup_slack_ns])}]"
puts "hold_slack_ns = [expr {min([figure slow hold_slack_ns], [figure fast hold_slack_ns])}]"

# areas, and power at 25 C and 1.8 V
puts "core_area_um2 = [figure typical core_area_um2]"
puts "cell_area_um2 = [figure typical cell_area_um2]"
puts "power_uw = [figure typical power_uw]"
