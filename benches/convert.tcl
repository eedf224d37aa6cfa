#!/usr/bin/env tclsh
# converter deck: supply ramp, frame 0 for start-up, then eight dc inputs in alternating sign order
# usage: tclsh benches/convert.tcl [specification | high_resolution | high_speed | mode_change]

set root [pwd]
source [file join $root scripts staircase.tcl]
source [file join $root benches deck.tcl]

if {[catch {deck::environment} message]} {
    puts stderr "convert: $message"
    exit 2
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# The mode of each frame. mode_change goes from the specification mode to high resolution and
# back, with the pins changed in the middle of the frame before.
set frames 9
set mode [expr {[llength $argv] ? [lindex $argv 0] : "specification"}]
if {$mode eq "mode_change"} {
    set schedule {specification specification specification high_resolution high_resolution
        high_resolution specification specification specification}
} else {
    set schedule [lrepeat $frames $mode]
}
foreach name [lsort -unique $schedule] {
    if {[catch {cascade::mode $name} settings]} {
        puts stderr "convert: $settings"
        exit 2
    }
}
proc setting {f name} {
    global schedule
    dict get [cascade::mode [lindex $schedule [expr {min($f, [llength $schedule] - 1)}]]] $name
}
proc stages {f} { setting $f stages }
proc osr {f} { setting $f osr }

# the falling edge in cycle 1 (two stages) or 2 (three) of the next frame registers the word
proc latency {f} { expr {[stages $f] == 3 ? 2 : 1} }
set cycles [expr {[osr 0] + 1}]
set three_stage 0
for {set f 0} {$f < $frames} {incr f} {
    if {[osr $f] + 1 != $cycles} {
        puts stderr "convert: every frame of a run must have $cycles cycles"
        exit 2
    }
    if {[stages $f] == 3} { set three_stage 1 }
}

# frame timing in ns: CLK rises at every multiple of the period, and the first
# rising edge after RSTN is released starts cycle 1 of frame 0
set period 50.0
set ramp 200.0
set release 1070.0
set cycle1 [expr {(floor($release / $period) + 1) * $period}]
set startup_input 0.41

proc cycle_start {frame_index cycle} {
    global cycle1 period cycles
    expr {$cycle1 + ($cycles * $frame_index + $cycle - 1) * $period}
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

set stop [expr {[cycle_start $frames [expr {[latency [expr {$frames - 1}]] + 1}]] + 10.0}]

# mode pins for frame f from the middle of frame f-1; the sequencer reads them at the boundary
set mode1 "PWL(0 [expr {([setting 0 pins] >> 1) * $vdd}]"
set mode0 "PWL(0 [expr {([setting 0 pins] & 1) * $vdd}]"
for {set f 1} {$f < $frames} {incr f} {
    set t [cycle_start [expr {$f - 1}] [expr {$cycles / 2}]]
    foreach bit {1 0} {
        set before [expr {(([setting [expr {$f - 1}] pins] >> $bit) & 1) * $vdd}]
        set after [expr {(([setting $f pins] >> $bit) & 1) * $vdd}]
        append mode$bit [format " %.1fn %.3f %.1fn %.3f" $t $before [expr {$t + 1}] $after]
    }
}
append mode1 ")"
append mode0 ")"

# the word of frame f is valid after the falling edge in cycle 1 (two stages) or 2 of frame f+1
set measures ""
for {set f 0} {$f < $frames} {incr f} {
    set t [expr {[cycle_start [expr {$f + 1}] [latency $f]] + $period / 2 + 12.5}]
    append measures [format ".meas tran valid_%d find v(valid) at=%.2fn\n" $f $t]
    for {set bit 0} {$bit < 14} {incr bit} {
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
# In a three-stage frame V2 must hold while stage 3 samples it in every phi1.
for {set f 1} {$f < $frames} {incr f} {
    if {[stages $f] == 3} {
        for {set c 0} {$c < $cycles} {incr c} {
            set before [expr {[cycle_start $f $c] - 0.5}]
            set after [expr {[cycle_start $f $c] + $period / 2 - 0.5}]
            foreach side {p n} {
                append measures [format ".meas tran v2${side}_before_%d_%d find v(v2$side) at=%.2fn\n" $f $c $before]
                append measures [format ".meas tran v2${side}_after_%d_%d find v(v2$side) at=%.2fn\n" $f $c $after]
            }
        }
    }
}

# quantizer outputs before each falling clock edge, where the decimator registers them
set quantizers [expr {$three_stage ? {d1p d1n d2p d2n d3p d3n} : {d1p d1n d2p d2n}}]
for {set f 0} {$f <= $frames} {incr f} {
    for {set c 0} {$c < $cycles} {incr c} {
        if {($f == 0 && $c < 2) || ($f == $frames && $c > [latency [expr {$f - 1}]])} continue
        set t [expr {[cycle_start $f $c] + $period / 2 - 5.0}]
        foreach node $quantizers {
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
puts $channel "* antova converter, eight dc inputs, $mode mode"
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
vmode1 mode1 0 $mode1
vmode0 mode0 0 $mode0

xdut inp inn refp refn vcm thh thl ibias clk rstn mode1 mode0
+ d1p d1n d2p d2n d3p d3n v1p v1n v2p v2n v3p v3n valid
+ code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd vss antova

.save v(valid) [join [lmap bit {0 1 2 3 4 5 6 7 8 9 10 11 12 13} { format v(code%d) $bit }] { }]
.save v(v1p) v(v1n) v(v2p) v(v2n) v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) i(vcolumn) i(vbank)
.save v(refp) v(refn) v(vcm) v(thh) v(thl)
* KLU factors this matrix in a fraction of Sparse 1.3's time: a 1.6 us run of the high-speed
* deck at tt took 293 s against 412 s on one core, with V1 and V2 within 0.1 mV
.options method=gear klu
.tran 0.25n ${stop}n
$measures
.control
set num_threads=1
run
rusage all
quit
.endc
.end"
close $channel

# The control block ends in quit, because batch mode would otherwise run the .tran a second time.
# The model's blocks are simulated at this corner while the converter runs, since neither
# needs the other.
source [file join $root model blocks.tcl]
source [file join $root model model.tcl]
source [file join $root scripts sndr.tcl]
set run [deck::start $deck [file join $dir convert.log]]
if {[catch {
    blocks::setup
    set params [blocks::parameters]
} message]} {
    puts stderr "convert: model: $message"
    exit 1
}
if {[catch {deck::finish convert $run} text]} {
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

# words: sign-extended 14-bit codes read at half supply. The first three-stage word after a
# reset or a two-stage frame is not flagged.
proc woken {f} { expr {[stages $f] == 3 && ($f == 0 || [stages [expr {$f - 1}]] == 2)} }
set codes [list]
for {set f 0} {$f < $frames} {incr f} {
    set flagged [expr {[measure valid_$f] > $vdd / 2}]
    if {[woken $f]} {
        if {$flagged} {
            puts stderr "convert: the first three-stage word of frame $f after a reset or a two-stage frame is flagged"
            exit 1
        }
        lappend codes ""
        continue
    }
    if {!$flagged} {
        puts stderr "convert: no word for frame $f"
        exit 1
    }
    set code 0
    for {set bit 0} {$bit < 14} {incr bit} {
        if {[measure bit_${f}_$bit] > $vdd / 2} { incr code [expr {1 << $bit}] }
    }
    if {$code >= 8192} { incr code -16384 }
    lappend codes $code
}

# the word again from the quantizer outputs: d[n] of frame f is registered in cycle n+1,
# where cycles M+1 and M+2 are cycles 0 and 1 of the next frame
proc decision {stage f n} {
    global vdd cycles
    set f [expr {$f + ($n + 1) / $cycles}]
    set c [expr {($n + 1) % $cycles}]
    expr {([measure d${stage}p_${f}_$c] > $vdd / 2) - ([measure d${stage}n_${f}_$c] > $vdd / 2)}
}
proc frame_decisions {f} {
    set osr [osr $f]
    set d1 [list]
    set d2 [list 0]
    set d3 [list 0]
    for {set n 1} {$n <= $osr} {incr n} { lappend d1 [decision 1 $f $n] }
    for {set n 2} {$n <= $osr + 1} {incr n} { lappend d2 [decision 2 $f $n] }
    if {[stages $f] == 2} {
        return [list $d1 $d2]
    }
    for {set n 3} {$n <= $osr + 2} {incr n} { lappend d3 [decision 3 $f $n] }
    return [list $d1 $d2 $d3]
}
set mismatches 0
for {set f 0} {$f < $frames} {incr f} {
    if {[woken $f]} continue
    set expected [cascade::mode_word [lindex $schedule $f] [frame_decisions $f]]
    puts [format "word%d_from_decisions = %d" $f $expected]
    if {$expected != [lindex $codes $f]} { incr mismatches }
}
puts [format "decimator_mismatches = %d" $mismatches]
puts [format "cosim_time_reversals = %d" $reversals]

# a run that changes mode reports each word against its input and stops here
if {$mode eq "mode_change"} {
    for {set f 0} {$f < $frames} {incr f} {
        puts [format "frame%d_stages = %d" $f [stages $f]]
        puts [format "frame%d_flagged = %d" $f [expr {![woken $f]}]]
        if {![woken $f]} {
            puts [format "frame%d_word = %d" $f [lindex $codes $f]]
            puts [format "frame%d_error_lsb9 = %.3f" $f \
                [cascade::error_lsb9 [lindex $inputs $f] [lindex $codes $f] [lindex $schedule $f]]]
        }
    }
    exit 0
}
set stages [stages 0]

set codefile [file join $dir codes.txt]
set channel [open $codefile w]
puts $channel "inputs 8"
foreach vin [lrange $inputs 1 end] code [lrange $codes 1 end] { puts $channel [format "%.6f %d" $vin $code] }
close $channel
staircase::report [staircase::read_codes $codefile $mode] $mode

if {$stages == 2} {
    set startup_code [lindex $codes 0]
    puts [format "startup_code = %d" $startup_code]
    puts [format "startup_error_lsb9 = %.3f" [expr {abs([cascade::error_lsb9 $startup_input $startup_code])}]]
}

set hold 0.0
for {set f 1} {$f <= $frames} {incr f} {
    set before [expr {[measure v1p_before_$f] - [measure v1n_before_$f]}]
    set after [expr {[measure v1p_after_$f] - [measure v1n_after_$f]}]
    set hold [expr {max($hold, abs($after - $before) * 1000)}]
}
puts [format "v1_hold_mv = %.3f" $hold]
if {$stages == 3} {
    set hold 0.0
    for {set f 1} {$f < $frames} {incr f} {
        for {set c 0} {$c < $cycles} {incr c} {
            set before [expr {[measure v2p_before_${f}_$c] - [measure v2n_before_${f}_$c]}]
            set after [expr {[measure v2p_after_${f}_$c] - [measure v2n_after_${f}_$c]}]
            set hold [expr {max($hold, abs($after - $before) * 1000)}]
        }
    }
    puts [format "v2_hold_mv = %.3f" $hold]
}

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
if {[catch {
    dict set params noise_uv 0
    # this run puts one column on the bank, so the model draws one column's charge from it
    dict set params bank_columns 1
    foreach name $model::names {
        if {$name ni {noise_uv noise_seed}} { puts "$name = [dict get $params $name]" }
    }

    set stimulus [file join $dir model_inputs.txt]
    set channel [open $stimulus w]
    foreach vin [lrange $inputs 1 end] { puts $channel [format %.17g [expr {$vin / $cascade::vref}]] }
    close $channel
    set decisions [file join $dir model.decisions]
    set words [model::run [model::compile $dir] [model::write_params [file join $dir model.params] $params] \
        [file join $dir model.words] [list dc $stimulus] $decisions $mode]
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
puts [format "model_diff_lsb9 = %.3f" [expr {[cascade::volts $difference $mode] / $cascade::lsb9}]]
puts [format "model_diff_mv = %.3f" [expr {[cascade::volts $difference $mode] * 1000}]]

# every registered decision of the eight dc frames against the model's: d1[1..M], d2[2..M+1]
# and, with three stages, d3[3..M+2]
set compared 0
set differing 0
for {set f 1} {$f <= 8} {incr f} {
    set model_frame [dict get $model_decisions $f]
    set ours [frame_decisions $f]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set transistor [lrange [lindex $ours $stage-1] [expr {$stage == 1 ? 0 : 1}] end]
        foreach d $transistor m [lindex $model_frame $stage-1] {
            if {$d != $m} { incr differing }
            incr compared
        }
    }
}
puts [format "decisions_compared = %d" $compared]
puts [format "decision_mismatches = %d" $differing]
