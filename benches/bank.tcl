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
# that one transistor column drew in a first run at this corner, quiet then busy.
set columns 64
set pitch 20
set width 3
set lines {refp refn vcm thh thl}
set victim_input 0.72
set busy_input 0.72

# Both runs start from the operating point at full supply, because the bank's start-up is
# judged on refbank_ac and convert, so four cycles of reset suffice here.
set period 50.0
set release 220.0
set cycle1 [expr {(floor($release / $period) + 1) * $period}]

proc cycle_start {frame cycle} {
    global cycle1 period
    expr {$cycle1 + (17 * $frame + $cycle - 1) * $period}
}

# frame 0 has quiet aggressors and frame 1 busy ones
set busy_from [expr {[cycle_start 1 0] + $period / 2}]
set stop [expr {[cycle_start 2 2] + 10.0}]

# the parts of both decks: bank, clock, reset and the column's own sources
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

# first run: one column on the bank through its whole line, quiet then busy, with its current
# from every line recorded
set ap [format "PWL(0 0.8 %.1fn 0.8 %.1fn %.6f)" $busy_from [expr {$busy_from + 1}] [expr {0.8 + $busy_input / 2}]]
set an [format "PWL(0 0.8 %.1fn 0.8 %.1fn %.6f)" $busy_from [expr {$busy_from + 1}] [expr {0.8 - $busy_input / 2}]]
set sense ""
foreach line $lines {
    append sense [format "r%s_line %s_0 %s_line sky130_fd_pr__res_generic_m4 w=%g l=%g\n" \
        $line $line $line $width [expr {$pitch * $columns}]]
    append sense [format "vsense_%s %s_line %s 0\n" $line $line $line]
}
set currents [lmap line $lines { format "i(vsense_%s)" $line }]
set aggressor [file join $dir aggressor.sp]
set channel [open $aggressor w]
puts $channel [common "antova reference bank, one aggressor column"]
puts $channel $sense
puts $channel [column $ap $an]
puts $channel [control 0.25 $stop "" "[join $currents { }] v(valid)"]
puts $channel ".control\nset num_threads=1\nrun\nwrdata [file join $dir aggressor.txt] [join $currents { }]\nquit\n.endc\n.end"
close $channel

if {[catch {deck::run bank $aggressor [file join $dir aggressor.log]} message]} {
    puts stderr "bank: aggressor run: $message"
    exit 1
}

# The recorded currents, one replay source a line, drive 63 copies along the line. Each trace
# is thinned to the points that linear interpolation needs within 25 nA, because every PWL
# corner is a breakpoint of the victim run, and the charge lost per cycle is printed.
set tolerance 25e-9
if {[catch {
    set channel [open [file join $dir aggressor.txt]]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $rows] < 100} { error "aggressor.txt holds [llength $rows] rows" }
    set times [list]
    set traces [lrepeat [llength $lines] [list]]
    foreach row $rows {
        if {[llength $row] != 2 * [llength $lines]} { error "aggressor.txt holds an unparsed row: $row" }
        foreach value $row {
            if {![string is double -strict $value]} { error "aggressor.txt holds an unparsed row: $row" }
        }
        lappend times [lindex $row 0]
        for {set k 0} {$k < [llength $lines]} {incr k} {
            lset traces $k end+1 [lindex $row [expr {2 * $k + 1}]]
        }
    }
    set kept [deck::thin $times $traces $tolerance]
    set replay ""
    set charge_error 0.0
    foreach line $lines trace $traces {
        set points [list]
        foreach index $kept {
            lappend points [format "%.6e %.6e" [lindex $times $index] [lindex $trace $index]]
        }
        set charge_error [expr {max($charge_error, [deck::thinning_charge $times $trace $kept [expr {$period * 1e-9}]])}]
        append replay "ireplay_$line 0 replay_$line PWL(\n+ [join $points "\n+ "])\n"
        append replay "vreplay_$line replay_$line 0 0\n"
    }
} message]} {
    puts stderr "bank: $message"
    exit 1
}

set network ""
foreach line $lines {
    for {set i 1} {$i <= $columns} {incr i} {
        append network [format "r%s_%d %s_%d %s_%d sky130_fd_pr__res_generic_m4 w=%g l=%g\n" \
            $line $i $line [expr {$i - 1}] $line $i $width $pitch]
        append network [format "c%s_%d %s_%d vss 2f\n" $line $i $line $i]
    }
    for {set i 1} {$i < $columns} {incr i} {
        append network [format "f%s_%d %s_%d vss vreplay_%s 1\n" $line $i $line $i $line]
    }
    append network [format "vpin_%s %s_%d %s 0\n" $line $line $columns $line]
}

set measures ""
for {set f 0} {$f < 2} {incr f} {
    set t [expr {[cycle_start [expr {$f + 1}] 1] + $period / 2 + 12.5}]
    append measures [format ".meas tran valid_%d find v(valid) at=%.2fn\n" $f $t]
    for {set bit 0} {$bit < 14} {incr bit} {
        append measures [format ".meas tran bit_%d_%d find v(code%d) at=%.2fn\n" $f $bit $bit $t]
    }
    # final stage-2 state at the end of phi2 of cycle 0, and d2[17] once latched
    set end [expr {[cycle_start [expr {$f + 1}] 1] - 0.5}]
    foreach node {v2p v2n} {
        append measures [format ".meas tran %s_%d find v(%s) at=%.2fn\n" $node $f $node $end]
    }
    foreach node {d2p d2n} {
        append measures [format ".meas tran %s_%d find v(%s) at=%.2fn\n" $node $f $node [expr {$end + 20.5}]]
    }
}

# reference at the victim at the end of every phi2 of both frames
for {set f 0} {$f < 2} {incr f} {
    for {set c 0} {$c < 17} {incr c} {
        set t [expr {[cycle_start $f [expr {$c + 1}]] - 0.5}]
        foreach node {refp refn} {
            append measures [format ".meas tran %s_%d_%d find v(%s) at=%.2fn\n" $node $f $c $node $t]
        }
    }
}
foreach node {vrp vrn} {
    append measures [format ".meas tran %s find v(%s) at=%.2fn\n" $node $node [cycle_start 0 0]]
}
append measures [format ".meas tran bank_current avg i(vbank) from=%.1fn to=%.1fn\n" [cycle_start 0 0] [cycle_start 1 0]]

set vp [expr {0.8 + $victim_input / 2}]
set vn [expr {0.8 - $victim_input / 2}]
set victim [file join $dir bank.sp]
set channel [open $victim w]
puts $channel [common "antova reference bank, victim column at the far end of 64"]
puts $channel "* lines and the replayed charge of columns 1 to 63"
puts $channel $network
puts $channel $replay
puts $channel [column $vp $vn]
set saves "v(valid) [join [lmap bit {0 1 2 3 4 5 6 7 8 9 10 11 12 13} { format v(code%d) $bit }] { }]"
append saves " v(v2p) v(v2n) v(d2p) v(d2n) v(vrp) v(vrn) [join $lines { }] i(vbank)"
puts $channel [control 0.25 $stop "reltol=1e-5" $saves]
puts $channel $measures
puts $channel ".control\nset num_threads=1\nrun\nquit\n.endc\n.end"
close $channel

if {[catch {
    set text [deck::run bank $victim [file join $dir bank.log]]

    # the word of each frame, sign-extended from 14 bits, and its reading below one level
    set estimates [list]
    for {set f 0} {$f < 2} {incr f} {
        if {[deck::measure $text valid_$f] < $vdd / 2} { error "no word for frame $f" }
        set code 0
        for {set bit 0} {$bit < 14} {incr bit} {
            if {[deck::measure $text bit_${f}_$bit] > $vdd / 2} { incr code [expr {1 << $bit}] }
        }
        if {$code >= 8192} { incr code -16384 }
        set d2 [expr {([deck::measure $text d2p_$f] > $vdd / 2) - ([deck::measure $text d2n_$f] > $vdd / 2)}]
        set v2 [expr {[deck::measure $text v2p_$f] - [deck::measure $text v2n_$f]}]
        set estimate [cascade::fine_level $code $v2 $d2]
        puts [format "code%d = %d" $f $code]
        puts [format "level%d = %.4f" $f $estimate]
        lappend estimates $estimate
    }
    set lsb [expr {[cascade::volts 1] / $cascade::lsb9}]
    set ideal [expr {$cascade::levels * $victim_input / $cascade::vref}]
    puts [format "victim_error_lsb9 = %.3f" [expr {([lindex $estimates 0] - $ideal) * $lsb}]]
    set shift [expr {([lindex $estimates 1] - [lindex $estimates 0]) * $lsb}]
    puts [format "band_shift_signed_lsb9 = %.4f" $shift]
    puts [format "band_shift_lsb9 = %.4f" [expr {abs($shift)}]]

    # reference error at the far column, largest of each frame
    set reference [expr {[deck::measure $text vrp] - [deck::measure $text vrn]}]
    foreach f {0 1} name {quiet busy} {
        set errors [list]
        for {set c 0} {$c < 17} {incr c} {
            set far [expr {[deck::measure $text refp_${f}_$c] - [deck::measure $text refn_${f}_$c]}]
            lappend errors [expr {($far - $reference) * 1000}]
        }
        puts [format "far_ref_error_%s_mv = %.4f" $name [deck::largest $errors]]
    }

    puts [format "replay_points = %d of %d" [llength $kept] [llength $times]]
    puts [format "replay_charge_error_fc = %.3f" [expr {$charge_error * 1e15}]]

    # the bank's supply current over the quiet frame, shared by the columns
    set bank [deck::measure $text bank_current]
    puts [format "bank_current_ua = %.2f" [expr {$bank * 1e6}]]
    puts [format "bank_power_per_column_mw = %.4f" [expr {$bank * $vdd * 1000 / $columns}]]
    puts [format "cosim_time_reversals = %d" $deck::reversals]
} message]} {
    puts stderr "bank: $message"
    exit 1
}
