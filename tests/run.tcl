#!/usr/bin/env tclsh
# short tests of the project's own measurement scripts

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts staircase.tcl]
source [file join $root scripts sndr.tcl]
source [file join $root scripts ideal.tcl]
source [file join $root scripts area.tcl]
set cases [file join $root tests cases]

set passed 0
set failed 0
set missed [list]

proc check {name script expected} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        set result "error: $result"
    }
    if {[string match $expected $result]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: got '$result', expected '$expected'"
    }
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance ? "ok" : "off by [expr {$value - $target}]"}
}

proc codes_file {pairs} {
    set path [file join [pwd] build tests codes.[incr ::codes_count]]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "inputs [expr {[llength $pairs] / 2}]"
    foreach {vin code} $pairs { puts $channel "$vin $code" }
    close $channel
    return $path
}
set codes_count 0

# eight bench inputs in alternating sign order
set eight [list]
foreach index {7 0 6 1 5 2 4 3} {
    lappend eight [expr {-0.72 + $index * 1.44 / 7}]
}

# known answers
check "known code list, worst" {
    near [staircase::worst [staircase::errors [staircase::read_codes $cases/ideal_eight.codes]]] 0.502 0.001
} ok
check "known code list, sign of first and fourth" {
    lassign [staircase::errors [staircase::read_codes $cases/ideal_eight.codes]] first - - fourth
    list [near $first 0.502 0.001] [near $fourth -0.448 0.001]
} {ok ok}
check "single code of known error" {
    near [cascade::error_lsb9 0.1 60] 5.647 0.001
} ok
check "worst of unequal errors, both orders" {
    list [staircase::worst {1.0 -3.0}] [staircase::worst {-3.0 1.0}]
} {3.0 3.0}

# design equation
check "word needs the final stage-2 decision" {
    lassign [cascade::modulate [expr {0.3086 / 0.8}]] d1 d2
    list [cascade::word $d1 $d2] [cascade::word $d1 [lrange $d2 0 end-1]]
} {158 156}
check "ideal sweep stays within one step" {
    set worst 0.0
    for {set step -720} {$step <= 720} {incr step} {
        set vin [expr {$step / 1000.0}]
        set error [expr {abs([cascade::error_lsb9 $vin [cascade::convert $vin]])}]
        if {$error > $worst} { set worst $error }
    }
    expr {$worst <= 0.628 ? "ok" : $worst}
} ok

# planted slips must fail the 4 LSB bound
check "swapped stage weights fail" {
    set pairs [list]
    foreach vin $eight { lappend pairs $vin [cascade::convert $vin 2 3] }
    set worst [staircase::worst [staircase::errors [staircase::read_codes [codes_file $pairs]]]]
    expr {$worst > 4 ? "fails" : "passes at $worst"}
} fails
check "flipped residue sign fails" {
    set pairs [list]
    for {set step -720} {$step <= 720} {incr step 5} {
        set vin [expr {$step / 1000.0}]
        lappend pairs $vin [cascade::convert $vin 3 2 -1]
    }
    set worst [staircase::worst [staircase::errors [staircase::read_codes [codes_file $pairs]]]]
    expr {$worst > 4 ? "fails" : "passes at $worst"}
} fails

# broken inputs
check "truncated code file" {
    staircase::read_codes $cases/truncated.codes
} "error: *holds 5 codes, its header says 8"
check "garbled code file" {
    staircase::read_codes $cases/garbled.codes
} "error: *not numeric*"
check "missing code file" {
    staircase::read_codes $cases/no_such.codes
} "error: *cannot read*"
check "code out of range" {
    staircase::read_codes [codes_file {0.1 409}]
} "error: *outside*"
check "high-resolution codes against their own scale" {
    set pairs [staircase::read_codes [codes_file {0.72 6609 -0.72 -6610}] high_resolution]
    lmap error [staircase::errors $pairs high_resolution] { format %.3f $error }
} {-0.021 -0.014}
check "high-resolution code out of range" {
    staircase::read_codes [codes_file {0.1 7345}] high_resolution
} "error: *outside +/-7344"

# SNDR of a coherent sine: a tone 40 dB below the sine, and a rounded sine whose
# error of 1/12 code squared gives 10 log10(6 A^2)
set pi [expr {acos(-1)}]
check "sine with a tone 40 dB down" {
    set samples [list]
    for {set i 0} {$i < 4096} {incr i} {
        lappend samples [expr {400 * sin(2 * $pi * 13 * $i / 4096) + 4 * sin(2 * $pi * 39 * $i / 4096)}]
    }
    near [dict get [sndr::analyse $samples 13] sndr_db] 40.0 0.01
} ok
check "rounded sine of amplitude 400" {
    set samples [list]
    for {set i 0} {$i < 4096} {incr i} {
        lappend samples [expr {round(400 * sin(2 * $pi * 1021 * $i / 4096 + 0.3))}]
    }
    near [dict get [sndr::analyse $samples 1021] sndr_db] [expr {10 * log10(6 * 400 * 400)}] 0.1
} ok
check "design equation at -1 dBFS, bin 1021" {
    near [dict get [sndr::analyse [cascade::sine_words -1 1021 4096] 1021] sndr_db] 52.3 0.2
} ok

# planted slips must fall below the 48 dB of the model's row
check "swapped stage weights fail" {
    set sndr [dict get [sndr::analyse [cascade::sine_words -1 13 4096 2 3] 13] sndr_db]
    expr {$sndr < 48 ? "fails" : "passes at $sndr"}
} fails
check "flipped residue sign fails" {
    set sndr [dict get [sndr::analyse [cascade::sine_words -1 13 4096 3 2 -1] 13] sndr_db]
    expr {$sndr < 48 ? "fails" : "passes at $sndr"}
} fails

# broken records
check "truncated words file" {
    sndr::read_words $cases/truncated.words
} "error: *holds 5 words, its header says 8"
check "garbled words file" {
    sndr::read_words $cases/garbled.words
} "error: *line 4 is not one integer word*"
check "even bin is not coherent" {
    sndr::analyse [cascade::sine_words -1 13 64] 12
} "error: *not coherent"
check "record not a power of two" {
    sndr::analyse [lrepeat 100 0] 13
} "error: *not a power of two*"
check "14-bit words are read" {
    set path [file join [pwd] build tests wide.words]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "words 3\n-8191\n7344\n8191"
    close $channel
    sndr::read_words $path
} {-8191 7344 8191}
check "word beyond 14 bits" {
    set path [file join [pwd] build tests wider.words]
    set channel [open $path w]
    puts $channel "words 2\n12\n8192"
    close $channel
    sndr::read_words $path
} "error: *outside the 14-bit word"

# ideal levels and SQNR: the grid decides whether the ties are reached
check "ideal levels on 4001 points" {
    format %.3f [ideal::levels {*}[ideal::sweep 4001]]
} 408.000
check "ideal levels on 1001 points miss the ties" {
    format %.1f [ideal::levels {*}[ideal::sweep 1001]]
} 411.3
check "ideal SQNR at -1 dBFS" {
    near [ideal::sqnr 408 -1.0] 52.97 0.01
} ok
check "design equation sine against the ideal SQNR" {
    near [dict get [sndr::analyse [cascade::sine_words -1 13 4096] 13] sndr_db] 52.97 0.5
} ok

# three-stage modes of the design equation
check "full scale of each mode" {
    lmap mode {specification high_resolution high_speed} {
        list [cascade::full_scale $mode] [cascade::mode_convert $mode 1.0] [cascade::mode_convert $mode -1.0]
    }
} {{408 408 -408} {7344 7344 -7344} {1080 1080 -1080}}
check "specification mode equals the two-stage equation" {
    set differing 0
    for {set step -100} {$step <= 100} {incr step} {
        set vin [expr {$step * 0.0071}]
        if {[cascade::mode_convert specification [expr {$vin / 0.8}]] != [cascade::convert $vin]} { incr differing }
    }
    set differing
} 0
check "three-stage word and final residue read a held input exactly" {
    set results [list]
    foreach osr {16 8} {
        set full_scale [expr {9 * ($osr + 2) * ($osr + 1) * $osr / 6}]
        foreach u {0.9 0.3 -0.45 0.123} {
            lassign [cascade::modulate_three_samples [lrepeat $osr $u]] d1 d2 d3
            set v1 0.0
            set v2 0.0
            set v3 0.0
            for {set n 1} {$n <= $osr + 1} {incr n} {
                if {$n >= 2} {
                    set v3 [expr {$v3 + 1.5 * ($v2 - [lindex $d2 $n-1]) - [lindex $d3 $n-2]}]
                }
                if {$n <= $osr} {
                    set v1 [expr {$v1 + $u - ($n == 1 ? 0 : [lindex $d1 $n-2])}]
                    set v2 [expr {$v2 + 1.5 * ($v1 - [lindex $d1 $n-1]) - [lindex $d2 $n-1]}]
                }
            }
            set residue [expr {$v3 - [lindex $d3 end]}]
            lappend results [near [expr {[cascade::word_three $d1 $d2 $d3] + 4 * $residue}] [expr {$full_scale * $u}] 1e-9]
        }
    }
    set results
} {ok ok ok ok ok ok ok ok}
check "overranged three-stage word saturates" {
    lassign [cascade::modulate_three_samples [lrepeat 16 2.0]] d1 d2 d3
    list [cascade::word_three $d1 $d2 $d3] [cascade::mode_convert high_resolution 2.0] [cascade::mode_convert high_resolution -2.0]
} {8224 8191 -8191}
check "unknown mode" {
    cascade::full_scale fast
} "error: *unknown mode fast*"
check "ideal levels of each mode on its grid of ties" {
    lmap mode {specification high_resolution high_speed} { format %.3f [ideal::mode_levels $mode] }
} {408.000 3672.000 540.000}
check "grid sizes" {
    lmap mode {specification high_resolution high_speed} { ideal::points $mode }
} {817 14689 2161}
check "high-resolution levels on a grid that misses ties" {
    format %.1f [ideal::mode_levels high_resolution 14687]
} 3672.5
check "high-speed word without the last stage-3 decision loses levels" {
    set inputs [ideal::grid [ideal::points high_speed]]
    set words [list]
    foreach u $inputs {
        lassign [cascade::mode_decisions high_speed [lrepeat 8 $u]] d1 d2 d3
        lappend words [cascade::word_three $d1 $d2 [lreplace $d3 end end 0]]
    }
    set levels [ideal::levels $inputs $words 1080]
    expr {$levels < 400 ? "fewer" : "not fewer: $levels"}
} fewer
check "design equation at -1 dBFS, bin 1021, in the three-stage modes" {
    lmap mode {high_resolution high_speed} target {71.7 55.1} {
        near [dict get [sndr::analyse [cascade::mode_sine_words $mode -1 1021 4096] 1021 [cascade::full_scale $mode]] sndr_db] $target 0.05
    }
} {ok ok}
check "three-stage sine level in dBFS of its own mode" {
    near [dict get [sndr::analyse [cascade::mode_sine_words high_speed -1 13 256] 13 [cascade::full_scale high_speed]] signal_dbfs] -1.0 0.05
} ok

# device area: 2 + 6 + 20 um2 a pair, four pairs
check "device area of a known netlist" {
    area::load $cases/area.spice
    list [area::of pair] [area::of top]
} {28.0 112.0}
check "area of a missing subcircuit" {
    area::of no_such_block
} "error: *no subcircuit no_such_block"
check "area with an unparsed width" {
    area::load $cases/area_garbled.spice
    area::of odd
} "error: *w = {w} is not a number"

# sequencer and decimator in Icarus, in blocks of each mode with a wake between some of them
check "decimator words against the design equations" {
    set image [file join $root build tests tb_decimator.vvp]
    file mkdir [file dirname $image]
    exec iverilog -g2012 -Wall -s tb_decimator -o $image {*}[glob [file join $root rtl *.sv]] 2>@1
    set log [exec vvp -n $image]
    if {![regexp -line {^words = (\d+)$} $log -> words] || ![regexp -line {^failures = (\d+)$} $log -> failures]} {
        error "no summary in the bench log"
    }
    list $words $failures
} {139 0}

# real-number model with ideal blocks against the design equation
source [file join $root model model.tcl]
source [file join $root model blocks.tcl]
set model_dir [file join $root build tests model]
file mkdir $model_dir
set model_image ""
proc model_words {params stimulus {decisions ""} {mode specification}} {
    global model_dir model_image root
    if {$model_image eq ""} { set model_image [model::compile $model_dir] }
    if {[file exists $params]} {
        set path $params
    } else {
        set ideal [model::read_params [file join $root model ideal.params]]
        set path [model::write_params [file join $model_dir trial.params] [dict merge $ideal $params]]
    }
    sndr::read_words [model::run $model_image $path [file join $model_dir trial.words] $stimulus $decisions $mode]
}
proc dc_inputs {values} {
    global model_dir
    set path [file join $model_dir inputs.u]
    set channel [open $path w]
    foreach u $values { puts $channel $u }
    close $channel
    return $path
}
check "model sine samples where the design equation does" {
    set words [model_words [file join $root model ideal.params] [list sine -1 13 64]]
    expr {$words eq [cascade::sine_words -1 13 64] ? "same" : "differs"}
} same
check "model decisions of dc frames against the design equation" {
    set values {0.9 -0.6425 0.129}
    set path [file join $model_dir trial.decisions]
    model_words [file join $root model ideal.params] [list dc [dc_inputs $values]] $path
    set decisions [model::read_decisions $path]
    set result [list]
    foreach u $values frame {1 2 3} {
        lassign [cascade::modulate $u] d1 d2
        lappend result [expr {[dict get $decisions $frame] eq [list $d1 [lrange $d2 1 end]]}]
    }
    set result
} {1 1 1}
check "model sine in the three-stage modes samples where the design equation does" {
    lmap mode {high_resolution high_speed} {
        set words [model_words [file join $root model ideal.params] [list sine -1 13 64] "" $mode]
        expr {$words eq [cascade::mode_sine_words $mode -1 13 64] ? "same" : "differs"}
    }
} {same same}
check "model decisions of dc frames in the three-stage modes against the design equation" {
    set values {0.9 -0.6425 0.129 1.3}
    set path [file join $model_dir trial.decisions]
    set result [list]
    foreach mode {high_resolution high_speed} {
        set words [model_words [file join $root model ideal.params] [list dc [dc_inputs $values]] $path $mode]
        set decisions [model::read_decisions $path]
        set osr [dict get [cascade::mode $mode] osr]
        foreach u $values frame {1 2 3 4} word $words {
            lassign [cascade::mode_decisions $mode [lrepeat $osr $u]] d1 d2 d3
            set same [expr {[dict get $decisions $frame] eq [list $d1 [lrange $d2 1 end] [lrange $d3 1 end]]}]
            lappend result [expr {$same && $word == [cascade::mode_word $mode [list $d1 $d2 $d3]]}]
        }
    }
    set result
} {1 1 1 1 1 1 1 1}
check "model word saturates at 14 bits" {
    set words [model_words [file join $root model ideal.params] [list dc [dc_inputs {2.0 -2.0 0.5}]] "" high_resolution]
    expr {$words eq [list 8191 -8191 [cascade::mode_convert high_resolution 0.5]] ? "saturated" : $words}
} saturated
check "mode pins 11 read as the specification mode" {
    set words [model_words [file join $root model ideal.params] [list sine -1 13 64] "" specification]
    set image [model::compile $model_dir]
    exec vvp -n $image +params=[file join $root model ideal.params] +words=[file join $model_dir pins.words] \
        +mode=3 +sine_dbfs=-1 +sine_bin=13 +frames=64
    expr {[sndr::read_words [file join $model_dir pins.words]] eq $words ? "same" : "differs"}
} same
check "mode pins out of range" {
    set image [model::compile $model_dir]
    exec vvp -n $image +params=[file join $root model ideal.params] +words=[file join $model_dir pins.words] \
        +mode=4 +sine_dbfs=-1 +sine_bin=13 +frames=64
} "error: *not a value of the two mode pins*"
check "slow OTA3 costs the high-resolution mode more than the others" {
    set loss [list]
    foreach mode {specification high_resolution} full_scale {408 7344} {
        set ideal [dict get [sndr::analyse [model_words [file join $root model ideal.params] [list sine -1 13 256] "" $mode] 13 $full_scale] sndr_db]
        set slow [dict get [sndr::analyse [model_words {ota3_gain_db 20} [list sine -1 13 256] "" $mode] 13 $full_scale] sndr_db]
        lappend loss [expr {$ideal - $slow}]
    }
    lassign $loss specification high_resolution
    list [expr {$specification == 0 ? "none" : $specification}] [expr {$high_resolution > 1 ? "lower" : $high_resolution}]
} {none lower}
check "garbled decisions file" {
    model::read_decisions $cases/garbled.decisions
} "error: *holds x in*"
check "three-stage decisions line of the wrong length" {
    set path [file join $model_dir short.decisions]
    set channel [open $path w]
    puts $channel "frames 1 stages 3 osr 8"
    puts $channel "1 [lrepeat 23 0]"
    close $channel
    model::read_decisions $path
} "error: *line of 24 fields*"
check "weak input path lowers the code" {
    list [model_words {} [list dc [dc_inputs 0.9]]] [model_words {input_ratio 0.99} [list dc [dc_inputs 0.9]]]
} {368 363}
check "bank reference error raises the code" {
    set low [model_words {bank_error_mv_pc 5} [list dc [dc_inputs 0.9]]]
    expr {$low > 368 ? "raised" : "not raised: $low"}
} raised
check "one column on the bank raises the code less than sixty-four" {
    set one [model_words {bank_error_mv_pc 5 bank_columns 1} [list dc [dc_inputs 0.9]]]
    set all [model_words {bank_error_mv_pc 5 bank_columns 64} [list dc [dc_inputs 0.9]]]
    expr {$one < $all ? "less" : "not less: $one against $all"}
} less
check "a part of a column on the bank" {
    model_words {bank_columns 1.5} [list dc [dc_inputs 0.9]]
} "error: *whole number of columns*"
check "parameter file without the input path" {
    set ideal [model::read_params [file join $root model ideal.params]]
    model::write_params [file join $model_dir short.params] [dict remove $ideal input_ratio]
} "error: *input_ratio has no value"

# mismatch sample header
check "mismatch sample header" {
    set blocks::dir $model_dir
    set blocks::header $cases/corner.header
    set channel [open [blocks::sample_header 7]]
    set text [read $channel]
    close $channel
    list [regexp -line {^\.param MC_MM_SWITCH=1$} $text] [regexp -line {^\.option seed=7$} $text] \
        [regexp -line {^\.param vdd=1\.8$} $text]
} {1 1 1}
check "corner header without the mismatch switch" {
    set blocks::header $cases/no_switch.header
    blocks::sample_header 7
} "error: *no MC_MM_SWITCH=0*"

# The stage-2 capacitors of spice/int2.spice, read as the model bench reads them, against the
# ratios of the design equation that the decimator's weights assume (model/ideal.params). The
# typical corner's header is written here from PDK_ROOT, because the kit's path is the machine's.
check "stage-2 capacitor ratios of the netlist equal the design's" {
    set header [file join $model_dir typical.header]
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]
    set channel [open $header w]
    puts $channel ".include [file join $kit parameters_cap_nom.spice]\n.include [file join $kit models_global.spice]"
    close $channel
    set blocks::header $header
    set ideal [model::read_params [file join $root model ideal.params]]
    lmap ratio [blocks::int2_ratios] name {cs2_cf2 cd2_cf2 cr2_cf2} {
        near $ratio [dict get $ideal $name] 1e-9
    }
} {ok ok ok}

# shared store of block decks, on a divider that ngspice solves at once
set store_root [file join $root build tests store]
file delete -force $store_root
file mkdir [file join $store_root run]
proc store_deck {name comment divider} {
    global store_root
    set run [file join $store_root run]
    set channel [open [file join $run $name.inc] w]
    puts $channel "* included\nr2 mid 0 $divider"
    close $channel
    set channel [open [file join $run $name.sp] w]
    puts $channel "* $comment\n.include [file join $run $name.inc]\nv1 top 0 1\nr1 top mid 1k"
    puts $channel ".control\nop\nlet mid_v = v(mid)\nprint mid_v\nquit\n.endc\n.end"
    close $channel
}
set blocks::root $store_root
set blocks::dir [file join $store_root run]
check "block deck key ignores comments and follows the files that it includes" {
    store_deck first "one title" 1k
    set key [blocks::key first]
    store_deck first "another title" 1k
    set same [expr {[blocks::key first] eq $key}]
    store_deck first "another title" 3k
    list $same [expr {[blocks::key first] eq $key}]
} {1 0}
check "block deck run once and read from the store by a second bench" {
    store_deck divider "divider" 1k
    set first [blocks::measure [blocks::collect divider [blocks::launch divider]] divider mid_v]
    set handle [blocks::launch divider]
    list [near $first 0.5 1e-6] [lindex $handle 0] [near [blocks::measure [blocks::collect divider $handle] divider mid_v] 0.5 1e-6]
} {ok ready ok}
check "block deck of an owner that stopped is run again" {
    store_deck orphan "orphan" 3k
    set store [file join $store_root build blocks [blocks::key orphan]]
    file mkdir $store
    set channel [open $store/lock w]
    puts $channel 4194305
    close $channel
    set handle [blocks::launch orphan]
    list [lindex $handle 0] [near [blocks::measure [blocks::collect orphan $handle] orphan mid_v] 0.75 1e-6] [file exists $store/log]
} {waiting ok 1}
set blocks::root $root

# simulation slots: one slot runs its commands one after the other, a lower class goes first,
# and the command's exit status comes back
set slot_dir [file join $root build tests slots]
file delete -force $slot_dir
set env(ANTOVA_SLOT_DIR) $slot_dir
set env(ANTOVA_SLOTS) 1
set slot_log [file join $root build tests slot.log]
proc slot_command {class label seconds} {
    global root slot_log
    set text "echo $label-start >> $slot_log; sleep $seconds; echo $label-end >> $slot_log"
    open |[list sh [file join $root scripts slot.sh] $class sh -c $text 2>@1] r
}
check "one slot runs a lower class first, each command to its end" {
    file delete $slot_log
    set pipes [list [slot_command 0 first 5]]
    after 200
    # two has waited its 3 s and tried the held slot before zero arrives
    lappend pipes [slot_command 2 two 1.5]
    after 3300
    lappend pipes [slot_command 0 zero 1.5]
    foreach pipe $pipes { catch {read $pipe}; close $pipe }
    string trim [exec cat $slot_log]
} "first-start\nfirst-end\nzero-start\nzero-end\ntwo-start\ntwo-end"
check "a slot returns its command's exit status" {
    catch {exec sh [file join $root scripts slot.sh] 2 sh -c {exit 3}} message options
    lindex [dict get $options -errorcode] end
} 3
unset env(ANTOVA_SLOTS)
check "slots follow the cores where OMP_NUM_THREADS is 1, as signoff sets it" {
    file delete $slot_log
    set env(OMP_NUM_THREADS) 1
    set pipes [list [slot_command 2 one 1.5] [slot_command 2 other 1.5]]
    foreach pipe $pipes { catch {read $pipe}; close $pipe }
    unset env(OMP_NUM_THREADS)
    lmap line [lrange [split [string trim [exec cat $slot_log]] \n] 0 1] { regsub {^[a-z]+-} $line "" }
} {start start}
unset env(ANTOVA_SLOT_DIR)

# leaf schematics and integrator netlists equal what their device lists generate
set draft [file join $root scripts draft]
set scratch [file join $root build tests draft]
file mkdir $scratch
proc same {generated committed} {
    expr {[exec cat $generated] eq [exec cat $committed] ? "same" : "differs"}
}
foreach cell {int1_core ota2 cmfb2 bias clkgen strongarm dac_tg refbank} {
    check "$cell schematic from its device list" {
        exec tclsh $draft/leaf.tcl $draft/$cell.tcl $scratch/$cell.sch $scratch/$cell.sym
        list [same $scratch/$cell.sch $root/cells/$cell.sch] [same $scratch/$cell.sym $root/cells/$cell.sym]
    } {same same}
}
foreach stage {int1 int2} {
    check "$stage netlist from its generator" {
        exec tclsh $draft/$stage.tcl $scratch/$stage.spice
        same $scratch/$stage.spice $root/spice/$stage.spice
    } same
}

# reference bank bench measurements
source [file join $root benches deck.tcl]
check "settled time of a known step" {
    set rows [list]
    for {set i 0} {$i <= 100} {incr i} {
        lappend rows [list [expr {$i * 1e-8}] [expr {$i < 40 ? 0.5 : 1.2}] 0.4]
    }
    near [deck::settled $rows 1e-3] 3.9e-7 1e-12
} ok
check "settled time takes the later of two traces, in both orders" {
    set first [list]
    set second [list]
    for {set i 0} {$i <= 100} {incr i} {
        set t [expr {$i * 1e-8}]
        set early [expr {$i < 20 ? 0.0 : 0.8}]
        set late [expr {$i < 60 ? 0.0 : 0.8}]
        lappend first [list $t $early $late]
        lappend second [list $t $late $early]
    }
    list [near [deck::settled $first 1e-3] 5.9e-7 1e-12] [near [deck::settled $second 1e-3] 5.9e-7 1e-12]
} {ok ok}
check "settled time of traces within tolerance is zero" {
    set rows [list]
    for {set i 0} {$i <= 10} {incr i} { lappend rows [list [expr {$i * 1e-7}] [expr {0.8 + 0.0005 * ($i % 2)}]] }
    deck::settled $rows 1e-3
} 0.0
check "settled time of a garbled row fails" {
    deck::settled [list {0 0.8} {1e-7 x} {1e-6 0.8}] 1e-3
} {error: *unparsed*}
check "settled time of no rows fails" {
    deck::settled {} 1e-3
} {error: *no rows*}
check "thinning keeps the ends of a line and every corner of a zigzag" {
    list [deck::thin {0 1 2 3 4} {{0 1 2 3 4} {5 5 5 5 5}} 0.01] \
        [deck::thin {0 1 2 3 4} {{0 0 0 0 0} {0 1 0 1 0}} 0.01]
} {{0 4} {0 1 2 3 4}}
check "thinning keeps every dropped point within the tolerance" {
    set times [list]
    set values [list]
    for {set i 0} {$i <= 400} {incr i} {
        lappend times [expr {$i * 0.1}]
        lappend values [expr {exp(-$i * 0.1) * sin($i * 0.3)}]
    }
    set kept [deck::thin $times [list $values] 1e-3]
    set worst 0.0
    foreach from [lrange $kept 0 end-1] to [lrange $kept 1 end] {
        for {set j $from} {$j <= $to} {incr j} {
            set line [expr {[lindex $values $from] + ([lindex $values $to] - [lindex $values $from]) *
                ([lindex $times $j] - [lindex $times $from]) / ([lindex $times $to] - [lindex $times $from])}]
            set worst [expr {max($worst, abs($line - [lindex $values $j]))}]
        }
    }
    list [expr {[llength $kept] < 200}] [expr {$worst <= 1e-3}]
} {1 1}
check "thinning of times that do not rise fails" {
    deck::thin {0 1 1 2} {{0 1 2 3}} 0.01
} {error: *do not rise*}
check "charge of a thinned triangle over each period" {
    # a triangle of 1 A over 2 s, thinned to its ends, loses its whole 1 C in the first period
    list [near [deck::thinning_charge {0 1 2 3 4} {0 1 0 0 0} {0 4} 10] 1.0 1e-12] \
        [near [deck::thinning_charge {0 1 2 3 4} {0 1 0 0 0} {0 1 2 4} 10] 0.0 1e-12]
} {ok ok}
check "largest magnitude keeps its sign, in both orders" {
    list [deck::largest {0.1 -0.3 0.2}] [deck::largest {0.2 -0.3 0.1}] [deck::largest {-0.1 0.3 -0.2}]
} {-0.3 -0.3 0.3}
check "largest of nothing fails" {
    deck::largest {}
} {error: *}
check "fine level from the final residue equals 408 u for held inputs" {
    set results [list]
    foreach u {0.9 0.3 -0.45 0.123} {
        lassign [cascade::modulate $u] d1 d2
        set v1 0.0
        set v2 0.0
        set last 0
        foreach d $d1 dd [lrange $d2 0 15] {
            set v1 [expr {$v1 + $u - $last}]
            set v2 [expr {$v2 + 1.5 * ($v1 - $d) - $dd}]
            set last $d
        }
        lappend results [near [cascade::fine_level [cascade::word $d1 $d2] [expr {0.4 * $v2}] [lindex $d2 end]] [expr {408 * $u}] 1e-9]
    }
    set results
} {ok ok ok ok}
check "fine level with the residue's sign flipped misses" {
    lassign [cascade::modulate 0.3] d1 d2
    near [cascade::fine_level [cascade::word $d1 $d2] -0.08 0] 122.4 0.1
} {off by *}
check "fine level refuses a decision outside -1 .. +1" {
    cascade::fine_level 10 0.1 2
} {error: *}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
