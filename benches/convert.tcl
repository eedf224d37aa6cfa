#!/usr/bin/env tclsh
# converter deck: supply ramp, frame 0 for start-up, then eight dc inputs in alternating sign order

set root [pwd]
source [file join $root scripts staircase.tcl]
source [file join $root benches deck.tcl]

if {[catch {deck::environment} message]} {
    puts stderr "convert: $message"
    exit 2
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# frame timing in ns: CLK rises at every multiple of the period, and the first
# rising edge after RSTN is released starts cycle 1 of frame 0
set period 50.0
set frame [expr {17 * $period}]
set ramp 200.0
set release 1070.0
set cycle1 [expr {(floor($release / $period) + 1) * $period}]
set frames 9
set startup_input 0.41

proc cycle_start {frame_index cycle} {
    global cycle1 period
    expr {$cycle1 + (17 * $frame_index + $cycle - 1) * $period}
}

set inputs [list $startup_input]
foreach index {7 0 6 1 5 2 4 3} {
    lappend inputs [expr {-0.72 + $index * 1.44 / 7}]
}

# each input steps at the falling clock edge of cycle 0, after stage 2 has taken its last sample
set inp "PWL(0 [expr {0.8 + [lindex $inputs 0] / 2}]"
set inn "PWL(0 [expr {0.8 - [lindex $inputs 0] / 2}]"
for {set f 1} {$f < [llength $inputs]} {incr f} {
    set t [expr {[cycle_start $f 0] + $period / 2}]
    set previous [lindex $inputs $f-1]
    set vin [lindex $inputs $f]
    append inp [format " %.1fn %.6f %.1fn %.6f" $t [expr {0.8 + $previous / 2}] [expr {$t + 1}] [expr {0.8 + $vin / 2}]]
    append inn [format " %.1fn %.6f %.1fn %.6f" $t [expr {0.8 - $previous / 2}] [expr {$t + 1}] [expr {0.8 - $vin / 2}]]
}
append inp ")"
append inn ")"

set stop [expr {[cycle_start $frames 2] + 10.0}]

# the word of frame f is valid after the falling edge in cycle 1 of frame f+1
set measures ""
for {set f 0} {$f < $frames} {incr f} {
    set t [expr {[cycle_start [expr {$f + 1}] 1] + $period / 2 + 12.5}]
    append measures [format ".meas tran valid_%d find v(valid) at=%.2fn\n" $f $t]
    for {set bit 0} {$bit < 10} {incr bit} {
        append measures [format ".meas tran bit_%d_%d find v(code%d) at=%.2fn\n" $f $bit $bit $t]
    }
}

# V1 must hold while stage 2 samples it in phi1 of cycle 0
for {set f 1} {$f <= $frames} {incr f} {
    set before [expr {[cycle_start $f 0] - 0.5}]
    set after [expr {[cycle_start $f 0] + $period / 2 - 0.5}]
    foreach side {p n} {
        append measures [format ".meas tran v1${side}_before_%d find v(v1$side) at=%.2fn\n" $f $before]
        append measures [format ".meas tran v1${side}_after_%d find v(v1$side) at=%.2fn\n" $f $after]
    }
}
# quantizer outputs before each falling clock edge, where the decimator registers them
for {set f 0} {$f <= $frames} {incr f} {
    for {set c 0} {$c < 17} {incr c} {
        if {($f == 0 && $c < 2) || ($f == $frames && $c > 1)} continue
        set t [expr {[cycle_start $f $c] + $period / 2 - 5.0}]
        foreach node {d1p d1n d2p d2n} {
            append measures [format ".meas tran %s_%d_%d find v(%s) at=%.2fn\n" $node $f $c $node $t]
        }
    }
}

set from [cycle_start 1 0]
set to [cycle_start $frames 0]
append measures [format ".meas tran supply_current avg i(vcolumn) from=%.1fn to=%.1fn\n" $from $to]
append measures [format ".meas tran bank_current avg i(vbank) from=%.1fn to=%.1fn\n" $from $to]

# the bank's lines at this column half a nanosecond before every rising edge up to the release,
# as a clocked load samples them
set samples [list]
for {set k 1} {$k * $period <= $release} {incr k} {
    set t [expr {$k * $period - 0.5}]
    lappend samples $k $t
    foreach line {refp refn vcm thh thl} {
        append measures [format ".meas tran %s_%d find v(%s) at=%.2fn\n" $line $k $line $t]
    }
}

set lines ""
foreach line {refp refn vcm thh thl} {
    append lines [format "r%s bank_%s %s sky130_fd_pr__res_generic_m4 w=3 l=1280\n" $line $line $line]
    append lines [format "c%s %s vss 128f\n" $line $line]
}

set deck [file join $dir convert.sp]
set channel [open $deck w]
puts $channel "* antova converter, eight dc inputs"
puts $channel ".include $env(SIGNOFF_HEADER)"
puts $channel ".include $env(SIGNOFF_NETLIST)"
foreach path {spice/int1.spice spice/int2.spice spice/quant.spice spice/logic.spice spice/core.spice} {
    puts $channel [deck::inline $path]
}
puts $channel "
* supply ramp with no initial conditions, the column and the bank on sense sources
vsupply vdd_source 0 PWL(0 0 ${ramp}n $vdd)
vcolumn vdd_source vdd 0
vbank vdd_source vdd_bank 0
vground vss 0 0

* bench sources and their impedances
vinp inp_source 0 $inp
vinn inn_source 0 $inn
rinp inp_source inp 1k
rinn inn_source inn 1k
vbias vdd ibias_source 0
ibias ibias_source ibias 10u

* the bank's reference from a shared divider, rising with the supply
vvrp vrp_source 0 PWL(0 0 ${ramp}n 1.2)
vvrn vrn_source 0 PWL(0 0 ${ramp}n 0.4)
vvrc vrc_source 0 PWL(0 0 ${ramp}n 0.8)
rvrp vrp_source vrp 10k
rvrn vrn_source vrn 10k
rvrc vrc_source vrc 10k
ibank vdd_bank ibank 10u
xbank vrp vrn vrc ibank bank_refp bank_refn bank_vcm bank_thh bank_thl vdd_bank vss refbank

* This column sits at the far end of 64 columns at a 20 um pitch, on metal4 lines 3 um wide.
$lines

* clock and logic reset with 1 ns edges
vclock clk_source 0 PULSE(0 $vdd 0 1n 1n 24n 50n)
rclock clk_source clk 50
vreset rstn 0 PWL(0 0 ${release}n 0 [expr {$release + 1}]n $vdd)

xdut inp inn refp refn vcm thh thl ibias clk rstn d1p d1n d2p d2n v1p v1n v2p v2n
+ valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd vss antova

.save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.save v(v1p) v(v1n) v(d1p) v(d1n) v(d2p) v(d2n) i(vcolumn) i(vbank)
.save v(refp) v(refn) v(vcm) v(thh) v(thl)
.options method=gear
.tran 0.25n ${stop}n
$measures
.control
set num_threads=1
run
quit
.endc
.end"
close $channel

# the control block ends in quit, because batch mode would otherwise run the .tran a second time
if {[catch {deck::run convert $deck [file join $dir convert.log]} text]} {
    puts stderr $text
    exit 1
}
set reversals $deck::reversals

proc measure {name} {
    global text
    if {[catch {deck::measure $text $name} value]} {
        puts stderr "convert: $value"
        exit 1
    }
    return $value
}

# words: sign-extended 10-bit codes read at half supply
set codes [list]
for {set f 0} {$f < $frames} {incr f} {
    if {[measure valid_$f] < $vdd / 2} {
        puts stderr "convert: no word for frame $f"
        continue
    }
    set code 0
    for {set bit 0} {$bit < 10} {incr bit} {
        if {[measure bit_${f}_$bit] > $vdd / 2} { incr code [expr {1 << $bit}] }
    }
    if {$code >= 512} { incr code -1024 }
    lappend codes $code
}
if {[llength $codes] < $frames} {
    puts stderr "convert: [llength $codes] of $frames words (the start-up word and eight) appeared"
    exit 1
}
set startup_code [lindex $codes 0]

# the word again from the quantizer outputs: d1[n] and d2[n] of frame f are registered in
# cycle n+1, where cycles 17 and 18 are cycles 0 and 1 of the next frame
proc decision {stage f n} {
    global vdd
    set f [expr {$f + ($n + 1) / 17}]
    set c [expr {($n + 1) % 17}]
    expr {([measure d${stage}p_${f}_$c] > $vdd / 2) - ([measure d${stage}n_${f}_$c] > $vdd / 2)}
}
set mismatches 0
for {set f 0} {$f < $frames} {incr f} {
    set d1 [list]
    set d2 [list 0]
    for {set n 1} {$n <= 16} {incr n} { lappend d1 [decision 1 $f $n] }
    for {set n 2} {$n <= 17} {incr n} { lappend d2 [decision 2 $f $n] }
    set expected [cascade::word $d1 $d2]
    puts [format "word%d_from_decisions = %d" $f $expected]
    if {$expected != [lindex $codes $f]} { incr mismatches }
}
puts [format "decimator_mismatches = %d" $mismatches]
puts [format "cosim_time_reversals = %d" $reversals]

set codefile [file join $dir codes.txt]
set channel [open $codefile w]
puts $channel "inputs 8"
foreach vin [lrange $inputs 1 end] code [lrange $codes 1 end] { puts $channel [format "%.6f %d" $vin $code] }
close $channel
staircase::report [staircase::read_codes $codefile]

puts [format "startup_code = %d" $startup_code]
puts [format "startup_error_lsb9 = %.3f" [expr {abs([cascade::error_lsb9 $startup_input $startup_code])}]]

set hold 0.0
for {set f 1} {$f <= $frames} {incr f} {
    set before [expr {[measure v1p_before_$f] - [measure v1n_before_$f]}]
    set after [expr {[measure v1p_after_$f] - [measure v1n_after_$f]}]
    set step [expr {abs($after - $before) * 1000}]
    if {$step > $hold} { set hold $step }
}
puts [format "v1_hold_mv = %.3f" $hold]

# the bias line's 10 uA is drawn from the same supply, so it is counted, and so is a
# 64th of the bank
set current [measure supply_current]
set bank [expr {[measure bank_current] / 64}]
puts [format "column_power_mw = %.4f" [expr {$current * $vdd * 1000}]]
puts [format "bank_share_mw = %.4f" [expr {$bank * $vdd * 1000}]]
puts [format "power_mw = %.4f" [expr {($current + $bank) * $vdd * 1000}]]

# the bank's lines at this column before the release
set rows [list]
foreach {k t} $samples {
    set row [list [expr {$t * 1e-9}]]
    foreach line {refp refn vcm thh thl} { lappend row [measure ${line}_$k] }
    lappend rows $row
}
if {[catch {deck::settled $rows 1e-3} settled]} {
    puts stderr "convert: $settled"
    exit 1
}
puts [format "bank_settle_ns = %.1f" [expr {$settled * 1e9}]]
puts [format "release_ns = %.1f" $release]
if {$settled * 1e9 > $release - 50.0} {
    puts stderr "convert: the bank had not settled 50 ns before the release"
    exit 1
}

# model against transistors: the same blocks simulated in this run, without mismatch or noise
source [file join $root model blocks.tcl]
source [file join $root model model.tcl]
source [file join $root scripts sndr.tcl]
if {[catch {
    blocks::setup
    set params [blocks::parameters]
    dict set params noise_uv 0
    foreach name $model::names {
        if {$name ni {noise_uv noise_seed}} { puts "$name = [dict get $params $name]" }
    }

    set stimulus [file join $dir model_inputs.txt]
    set channel [open $stimulus w]
    foreach vin [lrange $inputs 1 end] { puts $channel [format %.17g [expr {$vin / $cascade::vref}]] }
    close $channel
    set decisions [file join $dir model.decisions]
    set words [model::run [model::compile $dir] [model::write_params [file join $dir model.params] $params] \
        [file join $dir model.words] [list dc $stimulus] $decisions]
    set model_codes [sndr::read_words $words]
    set model_decisions [model::read_decisions $decisions]
} message]} {
    puts stderr "convert: model: $message"
    exit 1
}
set difference 0
foreach code [lrange $codes 1 end] model_code $model_codes number {1 2 3 4 5 6 7 8} {
    puts [format "model_code%d = %d" $number $model_code]
    set difference [expr {max($difference, abs($model_code - $code))}]
}
puts [format "model_diff_lsb9 = %.3f" [expr {[cascade::volts $difference] / $cascade::lsb9}]]

# every registered decision of the eight dc frames, d1[1..16] and d2[2..17], against the model's
set compared 0
set differing 0
for {set f 1} {$f <= 8} {incr f} {
    lassign [dict get $model_decisions $f] model_d1 model_d2
    for {set n 1} {$n <= 16} {incr n} {
        if {[decision 1 $f $n] != [lindex $model_d1 $n-1]} { incr differing }
        if {[decision 2 $f [expr {$n + 1}]] != [lindex $model_d2 $n-1]} { incr differing }
        incr compared 2
    }
}
puts [format "decisions_compared = %d" $compared]
puts [format "decision_mismatches = %d" $differing]
