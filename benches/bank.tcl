#!/usr/bin/env tclsh
# bank deck: the reference bank on its lines, a victim column at the far end and the charge of the others

set root [pwd]
source [file join $root scripts cascade.tcl]
source [file join $root benches deck.tcl]

if {[catch {deck::environment} message]} {
    puts stderr "bank: $message"
    exit 2
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# 64 columns at a 20 um pitch share the five lines, each on metal4 3 um wide. Column 64, the
# victim, is the farthest from the bank. Columns 1 to 63 each draw from every line the current
# that one transistor column drew in a run of its own at this corner, quiet or busy.
set columns 64
set pitch 20
set width 3
set lines {refp refn vcm thh thl}
set victim_input 0.72

# Every run starts from the operating point at full supply, because the bank's start-up is
# judged on refbank_ac and convert, so four cycles of reset suffice here.
set period 50.0
set release 220.0
set cycle1 [expr {(floor($release / $period) + 1) * $period}]

proc cycle_start {frame cycle} {
    global cycle1 period
    expr {$cycle1 + (17 * $frame + $cycle - 1) * $period}
}

# The quiet and the busy case are two pipelines that run side by side, one thread each: an
# aggressor run, then a victim run whose frame 0 holds the victim's word with the aggressors
# quiet in the one and busy in the other. Each run ends once frame 0's word is out.
set cases {quiet busy}
set inputs {quiet 0.0 busy 0.72}
set stop [expr {[cycle_start 1 2] + 10.0}]

# the parts of every deck: bank, clock, reset and the column's own sources
proc common {title} {
    global env vdd release
    set text "* $title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    foreach path {spice/int1.spice spice/int2.spice spice/quant.spice spice/logic.spice spice/core.spice} {
        append text [deck::inline $path]\n
    }
    append text "
* the bank and the column on sense sources
vsupply vdd_source 0 $vdd
vbank vdd_source vdd_bank 0
vcolumn vdd_source vdd 0
vground vss 0 0

* bench reference from a shared divider
vvrp vrp_source 0 1.2
vvrn vrn_source 0 0.4
vvrc vrc_source 0 0.8
rvrp vrp_source vrp 10k
rvrn vrn_source vrn 10k
rvrc vrc_source vrc 10k
ibank vdd_bank ibank 10u
xbank vrp vrn vrc ibank refp_0 refn_0 vcm_0 thh_0 thl_0 vdd_bank vss refbank

* clock and logic reset with 1 ns edges, one sequencer for the row in the specification mode
vclock clk_source 0 PULSE(0 $vdd 0 1n 1n 24n 50n)
rclock clk_source clk 50
vreset rstn 0 PWL(0 0 ${release}n 0 [expr {$release + 1}]n $vdd)
ibias vdd ibias 10u

xlogic rstn clk vss vss d1p d1n d2p d2n d3p d3n rst1 rst2 rst3 mask1 mask2 mask3 on3 valid
+ code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd vss antova_logic
"
    return $text
}

proc column {p n} {
    global lines
    set pins [lmap line $lines { set line }]
    return "
* input through 1 kohm a side
vinp inp_source 0 $p
vinn inn_source 0 $n
rinp inp_source inp 1k
rinn inn_source inn 1k
xcolumn inp inn [join $pins { }] ibias clk
+ rst1 rst2 rst3 mask1 mask2 mask3 on3 d1p d1n d2p d2n d3p d3n v1p v1n v2p v2n v3p v3n vdd vss core
"
}

proc control {tstep stop options saves} {
    return "
.save $saves
.options method=gear $options
.tran ${tstep}n ${stop}n
"
}

# first runs: one column on the bank through its whole line, quiet in the one and busy in the
# other, with its current from every line recorded
set sense ""
foreach line $lines {
    append sense [format "r%s_line %s_0 %s_line sky130_fd_pr__res_generic_m4 w=%g l=%g\n" \
        $line $line $line $width [expr {$pitch * $columns}]]
    append sense [format "vsense_%s %s_line %s 0\n" $line $line $line]
}
set currents [lmap line $lines { format "i(vsense_%s)" $line }]
set runs [dict create]
foreach case $cases {
    set input [dict get $inputs $case]
    set deck [file join $dir aggressor_$case.sp]
    set channel [open $deck w]
    puts $channel [common "antova reference bank, one aggressor column, $case"]
    puts $channel $sense
    puts $channel [column [expr {0.8 + $input / 2}] [expr {0.8 - $input / 2}]]
    puts $channel [control 0.25 $stop "" "[join $currents { }] v(valid)"]
    puts $channel ".control\nset num_threads=1\nrun\nwrdata [file join $dir aggressor_$case.txt] [join $currents { }]\nrusage all\nquit\n.endc\n.end"
    close $channel
    dict set runs $case [deck::start $deck [file join $dir aggressor_$case.log] "" 0]
}
set failure ""
foreach case $cases {
    if {[catch {deck::finish bank [dict get $runs $case]} message] && $failure eq ""} {
        set failure "aggressor run, $case: $message"
    }
}
if {$failure ne ""} {
    puts stderr "bank: $failure"
    exit 1
}

# The recorded currents, one replay source a line, drive 63 copies along the line. Each trace
# is thinned to the points that linear interpolation needs within 25 nA, because every PWL
# corner is a breakpoint of the victim run, and the charge lost per cycle is printed.
set tolerance 25e-9
proc replay {case} {
    global dir lines tolerance period
    set channel [open [file join $dir aggressor_$case.txt]]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $rows] < 100} { error "aggressor_$case.txt holds [llength $rows] rows" }
    set times [list]
    set traces [lrepeat [llength $lines] [list]]
    foreach row $rows {
        if {[llength $row] != 2 * [llength $lines]} { error "aggressor_$case.txt holds an unparsed row: $row" }
        foreach value $row {
            if {![string is double -strict $value]} { error "aggressor_$case.txt holds an unparsed row: $row" }
        }
        lappend times [lindex $row 0]
        for {set k 0} {$k < [llength $lines]} {incr k} {
            lset traces $k end+1 [lindex $row [expr {2 * $k + 1}]]
        }
    }
    set kept [deck::thin $times $traces $tolerance]
    set sources ""
    set charge_error 0.0
    foreach line $lines trace $traces {
        set points [list]
        foreach index $kept {
            lappend points [format "%.6e %.6e" [lindex $times $index] [lindex $trace $index]]
        }
        set charge_error [expr {max($charge_error, [deck::thinning_charge $times $trace $kept [expr {$period * 1e-9}]])}]
        append sources "ireplay_$line 0 replay_$line PWL(\n+ [join $points "\n+ "])\n"
        append sources "vreplay_$line replay_$line 0 0\n"
    }
    return [list $sources [llength $kept] [llength $times] $charge_error]
}

# The last segment of each line ends on the victim's pin itself. With a 0 V source there, whose
# branch current the run had to resolve to RELTOL 1e-5 of the comparators' kick, the busy run at
# ss_cold stopped with a time step too small at that branch (doc/design_failures.rst).
proc node {line i} {
    global columns
    expr {$i == $columns ? $line : "${line}_$i"}
}
set network ""
foreach line $lines {
    for {set i 1} {$i <= $columns} {incr i} {
        append network [format "r%s_%d %s %s sky130_fd_pr__res_generic_m4 w=%g l=%g\n" \
            $line $i [node $line [expr {$i - 1}]] [node $line $i] $width $pitch]
        append network [format "c%s_%d %s vss 2f\n" $line $i [node $line $i]]
    }
    for {set i 1} {$i < $columns} {incr i} {
        append network [format "f%s_%d %s vss vreplay_%s 1\n" $line $i [node $line $i] $line]
    }
}

# frame 0's word, its final stage-2 state at the end of phi2 of cycle 0 of the next frame and
# d2[17] once latched, the reference at the victim at the end of every phi2 of the frame, the
# bench reference and the bank's supply current over the frame
set t [expr {[cycle_start 1 1] + $period / 2 + 12.5}]
set measures [format ".meas tran valid find v(valid) at=%.2fn\n" $t]
for {set bit 0} {$bit < 14} {incr bit} {
    append measures [format ".meas tran bit_%d find v(code%d) at=%.2fn\n" $bit $bit $t]
}
set end [expr {[cycle_start 1 1] - 0.5}]
foreach node {v2p v2n} {
    append measures [format ".meas tran %s find v(%s) at=%.2fn\n" $node $node $end]
}
foreach node {d2p d2n} {
    append measures [format ".meas tran %s find v(%s) at=%.2fn\n" $node $node [expr {$end + 20.5}]]
}
for {set c 0} {$c < 17} {incr c} {
    set t [expr {[cycle_start 0 [expr {$c + 1}]] - 0.5}]
    foreach node {refp refn} {
        append measures [format ".meas tran %s_%d find v(%s) at=%.2fn\n" $node $c $node $t]
    }
}
foreach node {vrp vrn} {
    append measures [format ".meas tran %s find v(%s) at=%.2fn\n" $node $node [cycle_start 0 0]]
}
append measures [format ".meas tran bank_current avg i(vbank) from=%.1fn to=%.1fn\n" [cycle_start 0 0] [cycle_start 1 0]]

set vp [expr {0.8 + $victim_input / 2}]
set vn [expr {0.8 - $victim_input / 2}]
set saves "v(valid) [join [lmap bit {0 1 2 3 4 5 6 7 8 9 10 11 12 13} { format v(code%d) $bit }] { }]"
append saves " v(v2p) v(v2n) v(d2p) v(d2n) v(vrp) v(vrn) [join $lines { }] i(vbank)"
set kept 0
set points 0
set charge_error 0.0
set runs [dict create]
if {[catch {
    foreach case $cases {
        lassign [replay $case] sources count total error
        incr kept $count
        incr points $total
        set charge_error [expr {max($charge_error, $error)}]
        set deck [file join $dir bank_$case.sp]
        set channel [open $deck w]
        puts $channel [common "antova reference bank, victim column at the far end of 64, $case aggressors"]
        puts $channel "* lines and the replayed charge of columns 1 to 63"
        puts $channel $network
        puts $channel $sources
        puts $channel [column $vp $vn]
        puts $channel [control 0.25 $stop "reltol=1e-5" $saves]
        puts $channel $measures
        puts $channel ".control\nset num_threads=1\nrun\nrusage all\nquit\n.endc\n.end"
        close $channel
        dict set runs $case [deck::start $deck [file join $dir bank_$case.log]]
    }
} message]} {
    puts stderr "bank: $message"
    exit 1
}

set failure ""
set reversals 0
set texts [dict create]
foreach case $cases {
    if {[catch {deck::finish bank [dict get $runs $case]} text]} {
        if {$failure eq ""} { set failure "victim run, $case: $text" }
    } else {
        dict set texts $case $text
        incr reversals $deck::reversals
    }
}
if {$failure ne ""} {
    puts stderr "bank: $failure"
    exit 1
}

if {[catch {
    # the word of frame 0 in each case, sign-extended from 14 bits, and its reading below one level
    set estimates [dict create]
    foreach case $cases {
        set text [dict get $texts $case]
        if {[deck::measure $text valid] < $vdd / 2} { error "no word in the $case run" }
        set code 0
        for {set bit 0} {$bit < 14} {incr bit} {
            if {[deck::measure $text bit_$bit] > $vdd / 2} { incr code [expr {1 << $bit}] }
        }
        if {$code >= 8192} { incr code -16384 }
        set d2 [expr {([deck::measure $text d2p] > $vdd / 2) - ([deck::measure $text d2n] > $vdd / 2)}]
        set v2 [expr {[deck::measure $text v2p] - [deck::measure $text v2n]}]
        set estimate [cascade::fine_level $code $v2 $d2]
        puts [format "code_%s = %d" $case $code]
        puts [format "level_%s = %.4f" $case $estimate]
        dict set estimates $case $estimate
    }
    set lsb [expr {[cascade::volts 1] / $cascade::lsb9}]
    set ideal [expr {$cascade::levels * $victim_input / $cascade::vref}]
    puts [format "victim_error_lsb9 = %.3f" [expr {([dict get $estimates quiet] - $ideal) * $lsb}]]
    set shift [expr {([dict get $estimates busy] - [dict get $estimates quiet]) * $lsb}]
    puts [format "band_shift_signed_lsb9 = %.4f" $shift]
    puts [format "band_shift_lsb9 = %.4f" [expr {abs($shift)}]]

    # reference error at the far column, largest of each frame
    foreach case $cases {
        set text [dict get $texts $case]
        set reference [expr {[deck::measure $text vrp] - [deck::measure $text vrn]}]
        set errors [list]
        for {set c 0} {$c < 17} {incr c} {
            set far [expr {[deck::measure $text refp_$c] - [deck::measure $text refn_$c]}]
            lappend errors [expr {($far - $reference) * 1000}]
        }
        puts [format "far_ref_error_%s_mv = %.4f" $case [deck::largest $errors]]
    }

    puts [format "replay_points = %d of %d" $kept $points]
    puts [format "replay_charge_error_fc = %.3f" [expr {$charge_error * 1e15}]]

    # the bank's supply current over the quiet frame, shared by the columns
    set bank [deck::measure [dict get $texts quiet] bank_current]
    puts [format "bank_current_ua = %.2f" [expr {$bank * 1e6}]]
    puts [format "bank_power_per_column_mw = %.4f" [expr {$bank * $vdd * 1000 / $columns}]]
    puts [format "cosim_time_reversals = %d" $reversals]
} message]} {
    puts stderr "bank: $message"
    exit 1
}
