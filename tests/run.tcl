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

# sequencer and decimator in Icarus; the first directed frame needs d2[17]
check "decimator words against the design equation" {
    set image [file join $root build tests tb_decimator.vvp]
    file mkdir [file dirname $image]
    exec iverilog -g2012 -Wall -s tb_decimator -o $image {*}[glob [file join $root rtl *.sv]] 2>@1
    set log [exec vvp -n $image]
    if {![regexp -line {^words = (\d+)$} $log -> words] || ![regexp -line {^failures = (\d+)$} $log -> failures]} {
        error "no summary in the bench log"
    }
    list $words $failures
} {201 0}

# leaf schematics and integrator netlists equal what their device lists generate
set draft [file join $root scripts draft]
set scratch [file join $root build tests draft]
file mkdir $scratch
proc same {generated committed} {
    expr {[exec cat $generated] eq [exec cat $committed] ? "same" : "differs"}
}
foreach cell {int1_core ota2 cmfb2 bias clkgen ladder strongarm dac_tg} {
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

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
