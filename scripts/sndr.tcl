# SNDR of a coherent sine in a record of words
# usage: tclsh scripts/sndr.tcl WORDSFILE BIN [MODE]
# the words file holds a line "words N" and then N lines of one signed word each; N is a
# power of two and BIN, the sine's cycles in the record, is odd, so the sine is coherent and
# no window is applied. The signal is bin BIN alone; noise and distortion are every other
# bin from 1 to N/2, with DC left out. MODE (specification unless given) sets the full scale
# that signal_dbfs refers to.

source [file join [file dirname [info script]] cascade.tcl]

namespace eval sndr {
    variable word_limit 8192
}

proc sndr::read_words {path} {
    variable word_limit
    if {![file readable $path]} {
        error "sndr: cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    if {![regexp {^words\s+(\d+)\s*$} [lindex $lines 0] -> count] || $count < 1} {
        error "sndr: $path does not start with a line 'words N'"
    }
    set words [list]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {![string is integer -strict $line]} {
            error "sndr: $path line $number is not one integer word: $line"
        }
        if {$line < -$word_limit || $line >= $word_limit} {
            error "sndr: $path line $number holds $line, outside the 14-bit word"
        }
        lappend words $line
    }
    if {[llength $words] != $count} {
        error "sndr: $path holds [llength $words] words, its header says $count"
    }
    return $words
}

# in-place radix-2 transform of real samples; returns interleaved re im
proc sndr::transform {samples} {
    set size [llength $samples]
    set bits 0
    while {(1 << $bits) < $size} { incr bits }

    # bit-reversed order
    set data [lrepeat [expr {2 * $size}] 0.0]
    for {set i 0} {$i < $size} {incr i} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            if {$i & (1 << $b)} { set reversed [expr {$reversed | (1 << ($bits - 1 - $b))}] }
        }
        lset data [expr {2 * $reversed}] [expr {double([lindex $samples $i])}]
    }

    # butterflies
    set pi [expr {acos(-1)}]
    for {set span 1} {$span < $size} {set span [expr {2 * $span}]} {
        for {set k 0} {$k < $span} {incr k} {
            set wr [expr {cos($pi * $k / $span)}]
            set wi [expr {-sin($pi * $k / $span)}]
            for {set i $k} {$i < $size} {incr i [expr {2 * $span}]} {
                set j [expr {$i + $span}]
                set ar [lindex $data [expr {2 * $i}]]
                set ai [lindex $data [expr {2 * $i + 1}]]
                set br [lindex $data [expr {2 * $j}]]
                set bi [lindex $data [expr {2 * $j + 1}]]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                lset data [expr {2 * $i}] [expr {$ar + $tr}]
                lset data [expr {2 * $i + 1}] [expr {$ai + $ti}]
                lset data [expr {2 * $j}] [expr {$ar - $tr}]
                lset data [expr {2 * $j + 1}] [expr {$ai - $ti}]
            }
        }
    }
    return $data
}

# one-sided power of bins 0 .. N/2
proc sndr::spectrum {samples} {
    set size [llength $samples]
    set data [transform $samples]
    set power [list]
    for {set k 0} {$k <= $size / 2} {incr k} {
        set re [lindex $data [expr {2 * $k}]]
        set im [lindex $data [expr {2 * $k + 1}]]
        set p [expr {($re * $re + $im * $im) / double($size * $size)}]
        # one-sided: every bin but DC and Nyquist stands for two
        if {$k != 0 && $k != $size / 2} { set p [expr {2 * $p}] }
        lappend power $p
    }
    return $power
}

proc sndr::analyse {words bin {full_scale 408}} {
    set size [llength $words]
    if {$size < 16 || ($size & ($size - 1))} {
        error "sndr: $size words is not a power of two of at least 16"
    }
    if {![string is integer -strict $bin] || $bin < 1 || $bin >= $size / 2 || $bin % 2 == 0} {
        error "sndr: bin $bin is not an odd bin below [expr {$size / 2}], so the sine is not coherent"
    }
    set power [spectrum $words]

    set signal [lindex $power $bin]
    set noise 0.0
    set largest 0
    for {set k 1} {$k <= $size / 2} {incr k} {
        set p [lindex $power $k]
        if {$k != $bin} { set noise [expr {$noise + $p}] }
        if {$p > [lindex $power $largest] || $largest == 0} { set largest $k }
    }
    if {$largest != $bin} {
        error "sndr: the largest tone is at bin $largest, not at the sine's bin $bin"
    }
    if {$noise <= 0.0} {
        error "sndr: no noise at all in $size words, so the record is not a converter's"
    }
    set amplitude [expr {sqrt(2 * $signal)}]
    return [dict create \
        sndr_db [expr {10 * log10($signal / $noise)}] \
        signal_dbfs [expr {20 * log10($amplitude / $full_scale)}] \
        noise_rms [expr {sqrt($noise)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: sndr.tcl WORDSFILE BIN [MODE]"
        exit 2
    }
    lassign $argv path bin mode
    if {$mode eq ""} { set mode specification }
    if {[catch {sndr::analyse [sndr::read_words $path] $bin [cascade::full_scale $mode]} result]} {
        puts stderr $result
        exit 1
    }
    puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
    puts [format "signal_dbfs = %.3f" [dict get $result signal_dbfs]]
}
